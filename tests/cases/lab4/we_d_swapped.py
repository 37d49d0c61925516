"""A student's cfglat_x1 with the WE and D pin labels exchanged."""
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.verify.damage import swap_pin_labels

ROOT = Path(__file__).resolve().parents[3]
sol = runpy.run_path(str(ROOT / "labs" / "lab4" / "solution.py"))
out = Path(sys.argv[1])
write_gds([swap_pin_labels(sol["cfglat_x1"](), "WE", "D").to_gdstk()], out / "cfglat_x1.gds")
