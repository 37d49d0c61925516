"""A student's cfgmux2_x1 whose TG0 PMOS gate sits on SN instead of S: the first split
gate became one full gate on SN, so TG0 is an NMOS on SN beside a PMOS on SN."""
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Space, Split, Strap, build_grid
from lessonfab.draw.stack import Diff, Gate, Island

SUP = Diff("VSS", "VDD")
items = [Strap("SN"),
         Island(400, 400, [Diff("A0", "A0"), Gate("SN"), Diff("m", "m"), Split("S", "SN"), Diff("A1", "A1")]),
         Space(),
         Island(400, 560, [SUP, Gate("m"), Diff("xb", "xb")]),
         Island(740, 1120, [SUP, Gate("xb"), Diff("X", "X")])]
cell = build_grid("cfgmux2_x1", items, ["A0", "A1", "S", "SN", "X"], rails=("SN", "SN"), bars=("S",))
out = Path(sys.argv[1])
write_gds([cell.to_gdstk()], out / "cfgmux2_x1.gds")
