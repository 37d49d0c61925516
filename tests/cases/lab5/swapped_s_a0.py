"""A student's cfgmux2_x1 with the configuration bit S and the data input A0 labelled
the wrong way round (the mission's fault)."""
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.verify.damage import swap_pin_labels

ROOT = Path(__file__).resolve().parents[3]
cell = runpy.run_path(str(ROOT / "labs" / "lab5" / "solution.py"))["cfgmux2_x1"]()
out = Path(sys.argv[1])
write_gds([swap_pin_labels(cell, "S", "A0").to_gdstk()], out / "cfgmux2_x1.gds")
