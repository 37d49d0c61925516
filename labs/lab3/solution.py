"""Lab 3 reference solution: tspc15_x1, the 15-transistor true single-phase clocked
flip-flop (schematic: lessonfab/cells/cdl/tspc15_x1.cdl; circuit choices: README.md).

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/tspc15_x1.gds.
The stub handed to students (stub.py) is generated from this file by removing the
part between the BEGIN STUDENT / END STUDENT markers (python -m lessonfab.grade.stub).
A test checks this solution draws exactly the library's tspc15_x1.
"""
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Split, build_grid
from lessonfab.draw.stack import Diff, Gate, Island

# Device sizes (nm), as in the schematic: (NMOS, PMOS) width of each island.
SIZES = {"pass": {"wn": 300, "wp": 800}, "stage": {"wn": 460, "wp": 800}, "keep": {"wn": 460, "wp": 330}}
SUP = Diff("VSS", "VDD")


def tspc15_x1():
    """Three islands: the pass gate P1 (PMOS only), the two dynamic stages X = !A and
    Q = !X sharing their supply column, the storage (keeper P4-P3-P7 and QB = !Q). The
    three clocked NMOS feet and P1 hang on one CLK poly rail along the cell bottom."""
    # BEGIN STUDENT
    a, s, k = SIZES["pass"], SIZES["stage"], SIZES["keep"]
    islands = [
        Island(a["wn"], a["wp"], [Diff(None, "D"), Split(None, "CLK"), Diff(None, "A")]),
        Island(s["wn"], s["wp"], [Diff("X", "X"), Gate("A"), Diff(None, "VDD"), Split("CLK", None), SUP,
                                  Split("CLK", "X"), Diff(None, None), Gate("X"), Diff("Q", "Q")]),
        Island(k["wn"], k["wp"], [Diff(None, "Q"), Split(None, "QB"), Diff(None, None), Split(None, "QB"),
                                  Diff(None, None), Split(None, "QB"), SUP,
                                  Split("CLK", "Q"), Diff(None, None), Gate("Q"), Diff("QB", "QB")]),
    ]
    return build_grid("tspc15_x1", islands, ["CLK", "D", "Q"], rails=("CLK", None))
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([tspc15_x1().to_gdstk()], out / "tspc15_x1.gds")
