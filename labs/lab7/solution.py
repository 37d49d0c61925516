"""Lab 7 reference solution: tspc15_x1 with its storage stage sized for a yield at slow
(handout: README.md; grading: lessonfab/grade/keeper.py).

Run as a student would: python solution.py OUTDIR -> writes OUTDIR/tspc15_x1.gds and
OUTDIR/sizes.json (the storage island's widths, which the grader's schematic takes).
The islands are lab 3's (its README explains them); the router draws every wire. The
stub handed to students (stub.py) is generated from this file by removing the part
between the BEGIN STUDENT / END STUDENT markers (python -m lessonfab.grade.stub).
"""
import json
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Split, build_grid
from lessonfab.draw.stack import Diff, Gate, Island

# The given islands' sizes (nm), as in lessonfab/cells/cdl/tspc15_x1.cdl.
SIZES = {"pass": {"wn": 300, "wp": 800}, "stage": {"wn": 460, "wp": 800}}
SUP = Diff("VSS", "VDD")


def storage_sizes():
    """The storage island's widths (nm): wn for N7 and N8 (QB's pull-down on its clocked
    foot), wp for the keeper P4-P3-P7 and for P8-P5 (QB's pull-up)."""
    # BEGIN STUDENT
    return {"wn": 460, "wp": 330}
    # END STUDENT


def tspc15_x1(k):
    """Lab 3's three islands, the storage island at the widths k."""
    a, s = SIZES["pass"], SIZES["stage"]
    islands = [
        Island(a["wn"], a["wp"], [Diff(None, "D"), Split(None, "CLK"), Diff(None, "A")]),
        Island(s["wn"], s["wp"], [Diff("X", "X"), Gate("A"), Diff(None, "VDD"), Split("CLK", None), SUP,
                                  Split("CLK", "X"), Diff(None, None), Gate("X"), Diff("Q", "Q")]),
        Island(k["wn"], k["wp"], [Diff(None, "Q"), Split(None, "QB"), Diff(None, None), Split(None, "QB"),
                                  Diff(None, None), Split(None, "QB"), SUP,
                                  Split("CLK", "Q"), Diff(None, None), Gate("Q"), Diff("QB", "QB")]),
    ]
    return build_grid("tspc15_x1", islands, ["CLK", "D", "Q"], rails=("CLK", None))


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    k = storage_sizes()
    write_gds([tspc15_x1(k).to_gdstk()], out / "tspc15_x1.gds")
    (out / "sizes.json").write_text(json.dumps(k))
