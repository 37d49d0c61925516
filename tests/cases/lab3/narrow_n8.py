"""A student's tspc15_x1 whose N8 is one finger, as wide as N2 (the paper's widened N8 not
widened): the layout check of N5 and N8 against N2 must fail (and LVS, on N8's width).
It is the reference solution with its last island (N2, N8, P9) cut after N8's first finger."""
import runpy
import sys
from pathlib import Path

from lessonfab.draw import grid
from lessonfab.draw.canvas import write_gds
from lessonfab.draw.stack import Island

ROOT = Path(__file__).resolve().parents[3]
build = grid.build_grid


def one_finger(name, items, pins, **kw):
    last = items[-1]
    items = items[:-1] + [Island(last.wn, last.wp, last.columns[:5])]
    return build(name, items, pins, **kw)


grid.build_grid = one_finger
cell = runpy.run_path(str(ROOT / "labs" / "lab3" / "solution.py"))["tspc15_x1"]()
out = Path(sys.argv[1])
write_gds([cell.to_gdstk()], out / "tspc15_x1.gds")
