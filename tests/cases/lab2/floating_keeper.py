"""A student's tgff_x1 whose slave keeper gate (net sb) was never contacted."""
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.verify.damage import float_gate

ROOT = Path(__file__).resolve().parents[3]
cell = runpy.run_path(str(ROOT / "labs" / "lab2" / "solution.py"))["tgff_x1"]()
out = Path(sys.argv[1])
write_gds([float_gate(cell, "sb").to_gdstk()], out / "tgff_x1.gds")
