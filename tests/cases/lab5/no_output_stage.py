"""A student's cfgmux2_x1 without the restoring stage: the transmission gates drive the
output pin X directly."""
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Space, Split, Strap, build_grid
from lessonfab.draw.stack import Diff, Island

items = [Strap("SN"),
         Island(400, 400, [Diff("A0", "A0"), Split("SN", "S"), Diff("X", "X"), Split("S", "SN"), Diff("A1", "A1")]),
         Space()]
cell = build_grid("cfgmux2_x1", items, ["A0", "A1", "S", "SN", "X"], rails=("SN", "SN"), bars=("S",))
out = Path(sys.argv[1])
write_gds([cell.to_gdstk()], out / "cfgmux2_x1.gds")
