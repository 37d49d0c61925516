# Writes the right file name with the wrong top cell.
import sys
from pathlib import Path

from lessonfab.cells import REGISTRY
from lessonfab.draw.canvas import write_gds

c = REGISTRY["inv_x1"].make()
c.name = "my_inverter"
write_gds([c.to_gdstk()], Path(sys.argv[1]) / "inv_x1.gds")
