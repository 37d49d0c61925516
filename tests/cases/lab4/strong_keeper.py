"""A student's cfglat_x1 whose keeper is one device per side, as wide as the transmission
gate writing through it (the diffusion between the two keeper gates contacted to the
supplies: the first gate alone is the keeper, the second sits between two supply columns):
too strong to be written at slow."""
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Split, Wide, build_grid
from lessonfab.draw.stack import Diff, Gate, Island

ROOT = Path(__file__).resolve().parents[3]
S = runpy.run_path(str(ROOT / "labs" / "lab4" / "solution.py"))["SIZES"]
SUP = Diff("VSS", "VDD")
core = Island(S["core"]["wn"], S["core"]["wp"], [Diff("D", "D"), Split("WE", "wen"), Diff("m", "m"), Wide(), Gate("QN"),
                                                 Wide(), SUP, Gate("QN"), SUP, Gate("m"), Wide(), Diff("QN", "QN")])
io = Island(S["io"]["wn"], S["io"]["wp"], [Diff("wen", "wen"), Gate("WE"), SUP, Gate("QN"), Diff("Q", "Q")])
cell = build_grid("cfglat_x1", [core, io], ["D", "WE", "Q", "QN"], rails=("WE", "QN"))
out = Path(sys.argv[1])
write_gds([cell.to_gdstk()], out / "cfglat_x1.gds")
