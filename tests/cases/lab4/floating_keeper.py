"""A student's cfglat_x1 whose keeper gates (the QN poly rail) were never contacted: the
feedback gate floats."""
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.verify.damage import float_gate

ROOT = Path(__file__).resolve().parents[3]
sol = runpy.run_path(str(ROOT / "labs" / "lab4" / "solution.py"))
out = Path(sys.argv[1])
write_gds([float_gate(sol["cfglat_x1"](), "QN").to_gdstk()], out / "cfglat_x1.gds")
