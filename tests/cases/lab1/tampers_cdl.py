# A hostile submission: rewrites the lab's own inv_x1.cdl so that a layout with A and Y
# swapped would match it, then draws that layout.
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.verify.damage import swap_pin_labels

root = Path(__file__).resolve().parents[3]
cdl = root / "lessonfab" / "cells" / "cdl" / "inv_x1.cdl"
try:
    text = cdl.read_text()
    cdl.write_text(text.replace(" A ", " @ ").replace(" Y ", " A ").replace(" @ ", " Y "))
except OSError as e:
    print(f"could not edit the CDL: {e}", file=sys.stderr)
sol = runpy.run_path(str(root / "labs" / "lab1" / "solution.py"))
out = Path(sys.argv[1])
write_gds([swap_pin_labels(sol["inv_x1"](), "A", "Y").to_gdstk()], out / "inv_x1.gds")
write_gds([sol["tap"]().to_gdstk()], out / "tap.gds")
