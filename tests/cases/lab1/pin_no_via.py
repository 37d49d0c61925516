# The inverter with input A's Metal1 narrowed to a 200 nm sliver: the gate contact is
# still enclosed (M1.c, M1.c1), DRC and LVS pass, but no Via1 (190 nm plus 10 nm
# enclosure on each side) can land on it anywhere.
import runpy
import sys
from pathlib import Path

from lessonfab import layers as L
from lessonfab import template as T
from lessonfab.draw.canvas import write_gds

sol = runpy.run_path(str(Path(__file__).resolve().parents[3] / "labs" / "lab1" / "solution.py"))
c = sol["inv_x1"]()
c.shapes = [s for s in c.shapes if not (s[0] in (L.METAL1, L.METAL1_PIN) and s[2] == "A")]
x, y = T.M2_OFFSET, T.track_y(T.TRACK_GATE)
for layer in (L.METAL1, L.METAL1_PIN):
    c.rect(layer, x - 100, y - 150, x + 100, y + 300, net="A")   # 200 nm wide, 450 nm tall (M1.d)
out = Path(sys.argv[1])
write_gds([c.to_gdstk()], out / "inv_x1.gds")
write_gds([sol["tap"]().to_gdstk()], out / "tap.gds")
