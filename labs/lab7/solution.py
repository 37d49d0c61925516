"""Lab 7 reference solution: tspc15_x1 with its keeper island sized for a yield at slow
(handout: README.md; grading: lessonfab/grade/keeper.py).

Run as a student would: python solution.py OUTDIR -> writes OUTDIR/tspc15_x1.gds and
OUTDIR/sizes.json (the keeper island's widths, which the grader's schematic takes).
The islands are the library's (lessonfab/cells/tspc.py, tspc_islands; lab 3's README
explains them), imported rather than copied: only the keeper island "tspc_keep" takes
the student's widths. The router draws every wire. The stub handed to students (stub.py)
is generated from this file by removing the part between the BEGIN STUDENT / END STUDENT
markers (python -m lessonfab.grade.stub).
"""
import json
import sys
from pathlib import Path

from lessonfab.cells.tspc import SIZES, tspc_islands
from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import build_grid


def storage_sizes():
    """The keeper island's widths (nm): wn for N7 (completes A = 0), N6 and the clocked
    foot N5 (two fingers of wn each: Q's pull-down), wp for the keeper of A = 1 (P3 P4 P6
    P7 gated by X, P5 gated by Y) and for P8 (restores QB from Q = 0)."""
    # BEGIN STUDENT
    return {"wn": 330, "wp": 330}
    # END STUDENT


def tspc15_x1(k):
    """The library's four islands, the keeper island at the widths k."""
    return build_grid("tspc15_x1", tspc_islands({**SIZES, "tspc_keep": k}), ["CLK", "D", "Q"], rails=("CLK", "X"))


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    k = storage_sizes()
    write_gds([tspc15_x1(k).to_gdstk()], out / "tspc15_x1.gds")
    (out / "sizes.json").write_text(json.dumps(k))
