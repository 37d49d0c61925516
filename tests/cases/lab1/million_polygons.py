# Writes a million small rectangles into the inverter's GDS.
import sys
from pathlib import Path

import gdstk

c = gdstk.Cell("inv_x1")
for k in range(1_000_000):
    x, y = (k % 1000) * 0.01, (k // 1000) * 0.01
    c.add(gdstk.rectangle((x, y), (x + 0.005, y + 0.005), layer=8, datatype=0))
lib = gdstk.Library()
lib.add(c)
lib.write_gds(str(Path(sys.argv[1]) / "inv_x1.gds"))
