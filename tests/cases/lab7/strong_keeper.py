"""A student's tspc15_x1 whose keeper island's PMOS is drawn (and declared) 390 nm wide,
1.18x the reference's 330 nm: the keeper of A (P3 P4 P6 P7 P5) and P8, which restores QB
from Q = 0. When a 1 is captured N8 pulls QB down against P8, so a stronger P8 delays
Q's rise. Every nominal check passes (typ clock-to-Q rise 1.14x the reference, bound
1.25x; every sample captures at 250 MHz and holds its state), but at slow under mismatch
Q's rise is slowed and spread past the yield bound (measured over the grader's 16
samples: mean 0.620 ns, sigma 0.049 ns, mean + 3 sigma 0.767 ns against 0.661 ns; the
reference: 0.532, 0.029, 0.618 ns)."""
import json
import runpy
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds

ROOT = Path(__file__).resolve().parents[3]
k = {"wn": 330, "wp": 390}
out = Path(sys.argv[1])
write_gds([runpy.run_path(str(ROOT / "labs" / "lab7" / "solution.py"))["tspc15_x1"](k).to_gdstk()],
          out / "tspc15_x1.gds")
(out / "sizes.json").write_text(json.dumps(k))
