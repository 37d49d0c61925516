"""A student's tspc15_x1 whose storage island is drawn (and declared) 460 nm wide: the
keeper P4-P3-P7 1.4x the reference's. Every other check passes (typ clock-to-Q 1.14x the
reference, bound 1.25x; every sample captures at 250 MHz), but at slow under mismatch
Q's fall is slowed and spread past the yield bound (measured over 16 samples: mean
0.709 ns, sigma 0.053 ns, mean + 3 sigma 0.868 ns against 0.800 ns)."""
import json
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds

ROOT = Path(__file__).resolve().parents[3]
k = {"wn": 460, "wp": 460}
out = Path(sys.argv[1])
write_gds([runpy.run_path(str(ROOT / "labs" / "lab7" / "solution.py"))["tspc15_x1"](k).to_gdstk()],
          out / "tspc15_x1.gds")
(out / "sizes.json").write_text(json.dumps(k))
