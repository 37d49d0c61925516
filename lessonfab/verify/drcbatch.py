"""Many DRC layouts in one run of the kit's deck: each placed in its own band of one
top cell, the bands far enough apart that no rule reaches from one to the next, and
every marker mapped back to its band by position.

A run of the full deck costs about 15-20 s of start-up and deck overhead however
small the layout (recipes); one run for the whole library instead of one per cell
keeps that cost flat as the library grows. The verdict per band is that of running
the band alone: same deck, same options, no shape within reach of another. A deep
run reports a violation inside a cell once, in that cell: it counts for every band
that holds the cell (a bad cell is bad in each context it is checked in).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .drc import run_drc

# the farthest any rule of the deck looks: LU.a/LU.b (20 um from Activ to its tie);
# bands further apart than that cannot see each other
REACH_NM = 20_000
GAP_NM = REACH_NM + 5_000


@dataclass
class Band:
    name: str          # what is reported (a cell's context, a cell alone, the abutment array)
    cell: gdstk.Cell   # its top cell
    y0: int = 0        # placed at (0, y0) nm
    y1: int = 0


@dataclass
class BatchResult:
    by_band: dict = field(default_factory=dict)    # name -> {rule: count}
    markers: dict = field(default_factory=dict)    # name -> [(rule, "x,y")]
    stray: list = field(default_factory=list)      # markers outside every band (none expected)
    seconds: float = 0.0


def _extent(cell: gdstk.Cell) -> tuple:
    (x0, y0), (x1, y1) = cell.bounding_box()
    return round(y0 * 1000), round(y1 * 1000)


FIRST_POINT = re.compile(r"\(\s*(-?[\d.]+)\s*,\s*(-?[\d.]+)")


def run_batch(bands: list, extra_cells: list, gds: Path, run_dir: Path, top: str = "drc_batch") -> BatchResult:
    """bands: [(name, top cell)]; extra_cells: every cell they reference. Writes one GDS
    with all bands stacked in y and runs the full deck once."""
    root = gdstk.Cell(top)
    placed, y = [], 0
    for name, cell in bands:
        lo, hi = _extent(cell)
        off = y - lo
        root.add(gdstk.Reference(cell, (0, off / 1000)))
        placed.append(Band(name, cell, y, y + hi - lo))
        y += hi - lo + GAP_NM
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    seen = set()
    for c in [root, *[b.cell for b in placed], *extra_cells]:
        if c.name not in seen:
            seen.add(c.name)
            lib.add(c)
    gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds))
    r = run_drc(gds, top, run_dir)
    out = BatchResult({b.name: {} for b in placed}, {b.name: [] for b in placed}, [], r.seconds)
    # a deep run reports a marker inside a cell once, in that cell's own coordinates: it is
    # every band's that holds the cell; a marker in the top cell is the band's it lies in
    holds = {b.name: {b.cell.name} | {c.name for c in b.cell.dependencies(True)} for b in placed}
    for rule, where, cell in r.markers:
        if cell and cell != top:
            bands = [b for b in placed if cell in holds[b.name]]
        else:
            m = FIRST_POINT.search(where)
            yy = round(float(m.group(2)) * 1000) if m else None
            bands = [b for b in placed if yy is not None and b.y0 - GAP_NM // 2 <= yy < b.y1 + GAP_NM // 2]
        if not bands:
            out.stray.append((rule, where, cell))
        for band in bands:
            out.by_band[band.name][rule] = out.by_band[band.name].get(rule, 0) + 1
            out.markers[band.name].append((rule, where, cell))
    return out
