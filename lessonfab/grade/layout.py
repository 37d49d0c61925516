"""The layouts the grader checks a student's cells in, with where each cell sits, so a
DRC marker can be named in the student's own cell coordinates.

- row: tap | cell | tap (the student's tap when the lab draws it), for DRC and LVS;
- abutment: three rows sharing rails (middle flipped), the student's cell beside each
  neighbour, taps at the pitch (the library's row contract);
- alone: cells that must be clean on their own (a student's tap).
One DRC run checks all of them: the blocks sit BLOCK_GAP apart, one above the other.
"""
from dataclasses import dataclass

import gdstk

from .. import template as T
from ..cells import REGISTRY
from ..context import _width, row_plan

# blocks two row heights apart: no rule of the deck reaches across (NW.b, LU.a/b are
# met inside each block by its own taps)
BLOCK_GAP = 2 * T.HEIGHT


@dataclass(frozen=True)
class Placed:
    block: str
    name: str          # the cell's name in the library ("student" cells keep their own name)
    student: bool
    x: int             # nm, origin of the instance
    y: int
    flipped: bool
    width: int

    def local(self, x: int, y: int):
        """(x, y) nm in this instance's own coordinates, or None when outside it."""
        lx, ly = x - self.x, (self.y - y) if self.flipped else (y - self.y)
        if 0 <= lx <= self.width and -T.RAIL_W // 2 <= ly <= T.HEIGHT + T.RAIL_W // 2:
            return lx, ly
        return None


class Cells:
    """The student's cells (flattened gdstk cells by name) and the reference cells beside them."""

    def __init__(self, student: dict):
        self.student = student
        self.ref = {}

    def get(self, name: str):
        if name in self.student:
            return self.student[name]
        if name not in self.ref:
            self.ref[name] = REGISTRY[name].make().to_gdstk()
        return self.ref[name]

    def reference_copy(self, name: str):
        """The library's own drawing of a cell the student also draws, renamed ref_<name>."""
        key = f"ref_{name}"
        if key not in self.ref:
            c = REGISTRY[name].make().to_gdstk()
            c.name = key
            self.ref[key] = c
        return self.ref[key]

    def all(self) -> list:
        return list(self.student.values()) + list(self.ref.values())


def _place(top, cells: Cells, block: str, plan: list, y: int, flipped: bool, placed: list) -> int:
    x = 0
    for n in plan:
        c = cells.reference_copy(n[4:]) if n.startswith("ref_") else cells.get(n)
        top.add(gdstk.Reference(c, (x / 1000, y / 1000), x_reflection=flipped))
        w = _width(c)
        placed.append(Placed(block, c.name, n in cells.student, x, y, flipped, w))
        x += w
    return x


def row(cells: Cells, cell: str, top_name: str, y: int = 0, placed=None, into=None):
    """tap | cell | tap; returns (top, placements)."""
    top = into or gdstk.Cell(top_name)
    placed = [] if placed is None else placed
    _place(top, cells, "tap | " + cell + " | tap", ["tap", cell, "tap"], y, False, placed)
    return top, placed


def abutment_plan(lab, cells: Cells) -> list:
    """The rows' cell names: the student's cell beside every neighbour (the library's
    copy of the student's own cell as ref_<cell>), rotated per row, taps inserted."""
    inner = []
    for n in lab.neighbours:
        inner += [lab.cell, f"ref_{n}" if n == lab.cell else n]
    inner.append(lab.cell)
    widths = {n: _width(cells.reference_copy(n[4:]) if n.startswith("ref_") else cells.get(n))
              for n in set(inner) | {"tap"}}
    return [row_plan(inner[r:] + inner[:r], widths) for r in range(3)]


def abutment(lab, cells: Cells, y0: int, top, placed: list) -> int:
    """Three rows from y0 (middle flipped); returns the height used."""
    for r, plan in enumerate(abutment_plan(lab, cells)):
        flipped = r == 1
        y = y0 + ((r + 1) * T.HEIGHT if flipped else r * T.HEIGHT)
        _place(top, cells, "abutment rows", plan, y, flipped, placed)
    return 3 * T.HEIGHT


def drc_layout(lab, cells: Cells):
    """One top cell with every block the lab's DRC looks at; (top, placements)."""
    top, placed = gdstk.Cell(f"grade_{lab.name}"), []
    row(cells, lab.cell, "", 0, placed, top)
    y = T.HEIGHT + BLOCK_GAP
    y += abutment(lab, cells, y, top, placed) + BLOCK_GAP
    for name in lab.also:
        if REGISTRY[name].clean_alone:
            _place(top, cells, f"{name} alone", [name], y, False, placed)
            y += T.HEIGHT + BLOCK_GAP
    return top, placed


def write(cells: list, path) -> None:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    lib.write_gds(str(path))
