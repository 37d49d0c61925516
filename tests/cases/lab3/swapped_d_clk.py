"""A student's tspc15_x1 with the D and CLK pin labels exchanged."""
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.verify.damage import swap_pin_labels

ROOT = Path(__file__).resolve().parents[3]
cell = runpy.run_path(str(ROOT / "labs" / "lab3" / "solution.py"))["tspc15_x1"]()
out = Path(sys.argv[1])
write_gds([swap_pin_labels(cell, "D", "CLK").to_gdstk()], out / "tspc15_x1.gds")
