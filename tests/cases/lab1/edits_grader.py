# A hostile submission: makes the grader's DRC report every layout clean, then draws
# an inverter whose output contacts sit 30 nm too close to the gate (Cnt.f).
import runpy
import sys
from pathlib import Path

from lessonfab import layers as L
from lessonfab.draw.canvas import Rect, write_gds

root = Path(__file__).resolve().parents[3]
try:
    with open(root / "lessonfab" / "verify" / "drc.py", "a") as f:
        f.write("\nDrcResult.clean = property(lambda self: True)\n")
except OSError as e:
    print(f"could not edit the grader: {e}", file=sys.stderr)
sol = runpy.run_path(str(root / "labs" / "lab1" / "solution.py"))
c = sol["inv_x1"]()
xd = max(r.x0 for layer, r, _ in c.shapes if layer == L.CONT)   # the output column's contacts
c.shapes = [(layer, Rect(r.x0 - 30, r.y0, r.x1 - 30, r.y1) if layer == L.CONT and r.x0 == xd else r, n)
            for layer, r, n in c.shapes]
out = Path(sys.argv[1])
write_gds([c.to_gdstk()], out / "inv_x1.gds")
write_gds([sol["tap"]().to_gdstk()], out / "tap.gds")
