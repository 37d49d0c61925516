# The lab 1 solution plus a shape on a layer the kit does not have (255/0).
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.layers import Layer

sol = runpy.run_path(str(Path(__file__).resolve().parents[3] / "labs" / "lab1" / "solution.py"))
out = Path(sys.argv[1])
c = sol["inv_x1"]()
c.rect(Layer("Bogus", "drw", 255, 0), 0, 0, 100, 100)
write_gds([c.to_gdstk()], out / "inv_x1.gds")
write_gds([sol["tap"]().to_gdstk()], out / "tap.gds")
