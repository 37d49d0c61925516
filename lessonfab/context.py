"""Layouts that place cells in context: between two taps, and the abutment array."""
import gdstk

from . import layers as L
from . import template as T
from .cells import REGISTRY


def _um(nm: int) -> float:
    return nm / 1000


PROBE = "inv_x1"  # a device beside cells that have none, so LVS has a circuit to compare


def between_taps(name: str, canvas=None):
    """Top cell ctx_<name>: tap | cell | tap on one row, and for a cell without
    devices tap | cell | inv_x1 | tap. canvas replaces the registry's drawing of
    name. Returns (top, all cells, names in order)."""
    order = [name] if REGISTRY[name].has_devices else [name, PROBE]
    made = {n: REGISTRY[n].make().to_gdstk() for n in {"tap", *order}}
    if canvas is not None:  # a damaged or student copy in place of the registry's
        made[name] = canvas.to_gdstk()
    top = gdstk.Cell(f"ctx_{name}")
    x = 0
    for n in ["tap", *order, "tap"]:
        top.add(gdstk.Reference(made[n], (_um(x), 0)))
        x += _width(made[n])
    return top, [top, *made.values()], ["tap", *order, "tap"]


def _width(cell) -> int:
    """Cell width in nm from its prBoundary."""
    for poly in cell.polygons:
        if (poly.layer, poly.datatype) == (L.PRBOUNDARY.layer, L.PRBOUNDARY.datatype):
            (x0, _), (x1, _) = poly.bounding_box()
            return round((x1 - x0) * 1000)
    raise ValueError(f"{cell.name} has no prBoundary")


def _pair_cover(names: list) -> list:
    """A sequence in which every ordered pair (a, b) of names, a == b included,
    appears side by side: an Euler circuit of the complete directed graph."""
    out_edges = {a: list(names) for a in names}
    stack, seq = [names[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


def row_plan(seq: list, widths: dict | None = None) -> list:
    """One row: seq with a tap inserted wherever the next cell would end more than
    the tap pitch after the last tap's start. widths (nm) for cells not in the registry."""
    widths = dict(widths or {})
    widths.update({n: REGISTRY[n].make().width for n in (set(seq) | {"tap"}) - set(widths)})
    row, x, last_tap = [], 0, None
    for n in seq:
        if n == "tap":
            last_tap = x
        elif last_tap is None or x + widths[n] - last_tap > T.TAP_PITCH:
            row.append("tap")
            last_tap = x
            x += widths["tap"]
        row.append(n)
        x += widths[n]
    if row[-1] != "tap":
        row.append("tap")
    return row


ARRAY_ROWS = 3


def abutment_array():
    """Top cell abut_array: three rows sharing rails (the middle row flipped, FS),
    every cell beside every other, taps at the derived pitch.
    Returns (top, all cells, the rows as lists of names)."""
    names = list(REGISTRY)
    made = {n: REGISTRY[n].make().to_gdstk() for n in names}
    top = gdstk.Cell("abut_array")
    cover = _pair_cover(names)[:-1]          # a cycle: rotations keep every pair
    seqs = [cover[k:] + cover[:k] for k in range(0, len(cover), len(cover) // ARRAY_ROWS)][:ARRAY_ROWS]
    while True:  # inserted taps split some pairs: append those to the first row
        rows = [row_plan(s) for s in seqs]
        seen = {p for r in rows for p in zip(r, r[1:])}
        missing = [(a, b) for a in names for b in names if (a, b) not in seen]
        if not missing:
            break
        seqs[0] = seqs[0] + [n for p in missing for n in p]
    for r, plan in enumerate(rows):
        flipped = r % 2 == 1
        y = (r + 1) * T.HEIGHT if flipped else r * T.HEIGHT
        x = 0
        for n in plan:
            top.add(gdstk.Reference(made[n], (_um(x), _um(y)), x_reflection=flipped))
            x += _width(made[n])
    return top, [top, *made.values()], rows


def row_width(plan: list) -> int:
    return sum(REGISTRY[n].make().width for n in plan)


def tap_offsets():
    """Two rows sharing the VDD rail (the upper one flipped), with a tap in the upper
    row offset by 0..TAP_SITES+1 sites from one in the lower row, fill between:
    the well ties on the shared rail must merge or keep their spacing."""
    made = {n: REGISTRY[n].make().to_gdstk() for n in ("tap", "fill1", "inv_x1")}
    top = gdstk.Cell("tap_offsets")
    x0 = 0
    span = 2 * (T.TAP_SITES + 2)          # sites per test group
    for k in range(T.TAP_SITES + 2):
        for row, offset in ((0, 0), (1, k)):
            plan = ["fill1"] * offset + ["tap"] + ["fill1"] * (span - offset - T.TAP_SITES)
            plan = ["tap"] + plan + ["tap"]        # rows begin and end with a tap
            y = 2 * T.HEIGHT if row else 0
            x = x0
            for n in plan:
                top.add(gdstk.Reference(made[n], (_um(x), _um(y)), x_reflection=bool(row)))
                x += _width(made[n])
        x0 = x
    return top, [top, *made.values()]
