# Writes the right file name with the wrong top cell.
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds

sol = runpy.run_path(str(Path(__file__).resolve().parents[3] / "labs" / "lab1" / "solution.py"))
out = Path(sys.argv[1])
c = sol["inv_x1"]()
c.name = "my_inverter"
write_gds([c.to_gdstk()], out / "inv_x1.gds")
write_gds([sol["tap"]().to_gdstk()], out / "tap.gds")
