"""A student's cfglat_x1 without the QN output: its pin label and pin shapes left out."""
import runpy
import sys
from pathlib import Path

from lessonfab import layers as L
from lessonfab.draw.canvas import write_gds

ROOT = Path(__file__).resolve().parents[3]
sol = runpy.run_path(str(ROOT / "labs" / "lab4" / "solution.py"))
cell = sol["cfglat_x1"]()
cell.labels = [lb for lb in cell.labels if lb[0] != "QN"]
cell.shapes = [(l, r, n) for l, r, n in cell.shapes if not (l == L.METAL1_PIN and n == "QN")]
out = Path(sys.argv[1])
write_gds([cell.to_gdstk()], out / "cfglat_x1.gds")
