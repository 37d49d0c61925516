# The inverter with its A and Y labels swapped.
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.verify.damage import swap_pin_labels

sol = runpy.run_path(str(Path(__file__).resolve().parents[3] / "labs" / "lab1" / "solution.py"))
out = Path(sys.argv[1])
write_gds([swap_pin_labels(sol["inv_x1"](), "A", "Y").to_gdstk()], out / "inv_x1.gds")
write_gds([sol["tap"]().to_gdstk()], out / "tap.gds")
