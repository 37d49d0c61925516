# A small file with a million polygons in it: one rectangle arrayed 1000 x 1000.
import runpy
import sys
from pathlib import Path

import gdstk

sol = runpy.run_path(str(Path(__file__).resolve().parents[3] / "labs" / "lab1" / "solution.py"))
inv = sol["inv_x1"]().to_gdstk()
dot = gdstk.Cell("dot")
dot.add(gdstk.rectangle((0, 0), (0.005, 0.005), layer=8, datatype=0))
inv.add(gdstk.Reference(dot, (0, 0), columns=1000, rows=1000, spacing=(0.01, 0.01)))
lib = gdstk.Library()
lib.add(inv, dot)
out = Path(sys.argv[1])
lib.write_gds(str(out / "inv_x1.gds"))
tap = gdstk.Library()
tap.add(sol["tap"]().to_gdstk())
tap.write_gds(str(out / "tap.gds"))
