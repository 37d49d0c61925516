# Draws the inverter plus a shape on a layer the kit does not have (255/0).
import sys
from pathlib import Path

from lessonfab.cells import REGISTRY
from lessonfab.draw.canvas import write_gds
from lessonfab.layers import Layer

c = REGISTRY["inv_x1"].make()
c.rect(Layer("Bogus", "drw", 255, 0), 0, 0, 100, 100)
write_gds([c.to_gdstk()], Path(sys.argv[1]) / "inv_x1.gds")
