"""A student's tspc15_x1 drawn with a 460 nm keeper PMOS (P3 P4 P6 P7 P5 P8) but declaring
the reference's 330 nm in sizes.json: the drawing is not what the schematic says (a wrong
W in LVS)."""
import json
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds

ROOT = Path(__file__).resolve().parents[3]
out = Path(sys.argv[1])
write_gds([runpy.run_path(str(ROOT / "labs" / "lab7" / "solution.py"))["tspc15_x1"]({"wn": 330, "wp": 460}).to_gdstk()],
          out / "tspc15_x1.gds")
(out / "sizes.json").write_text(json.dumps({"wn": 330, "wp": 330}))
