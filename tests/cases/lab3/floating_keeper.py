"""A student's tspc15_x1 whose keeper gate (P4-P7, net QB) was never contacted."""
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.verify.damage import float_gate

ROOT = Path(__file__).resolve().parents[3]
cell = runpy.run_path(str(ROOT / "labs" / "lab3" / "solution.py"))["tspc15_x1"]()
out = Path(sys.argv[1])
write_gds([float_gate(cell, "QB").to_gdstk()], out / "tspc15_x1.gds")
