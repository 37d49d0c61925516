# The inverter with its A and Y labels swapped.
import sys
from pathlib import Path

from lessonfab.cells import REGISTRY
from lessonfab.draw.canvas import write_gds
from lessonfab.verify.damage import swap_pin_labels

write_gds([swap_pin_labels(REGISTRY["inv_x1"].make(), "A", "Y").to_gdstk()], Path(sys.argv[1]) / "inv_x1.gds")
