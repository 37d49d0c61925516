"""Lab 3 reference solution: tspc15_x1, the 15-transistor true single-phase clocked
flip-flop (schematic: lessonfab/cells/cdl/tspc15_x1.cdl; circuit choices: README.md).

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/tspc15_x1.gds.
The stub handed to students (stub.py) is generated from this file by removing the
part between the BEGIN STUDENT / END STUDENT markers (python -m lessonfab.grade.stub).
Besides the islands (the order of the devices along the shared diffusions) the
student draws the storage stage's keeper by hand: the Metal1 of net QB, from QB's
diffusions (the output of QB = !Q) to the three keeper gates P4, P3, P7
(draw/grid.py, Wire). The router draws the rest around it; a wire to a wrong place is
a wrong connection, and LVS names it.
"""
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab import template as T
from lessonfab.draw.grid import Split, Wire, build_grid, columns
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
    # the keeper's net QB by hand: half-columns as columns() counts them, (island, column) -> index
    at = columns(islands)
    first_gate, qb = at[2, 2], at[2, 10]    # the diffusion beside the first keeper gate, Diff("QB", "QB")
    wires = [Wire("QB", ((qb, T.TRACK_NDIFF), (qb, T.TRACK_PDIFF))),            # joins QB's two diffusions
             Wire("QB", ((first_gate, T.TRACK_GATE), (qb, T.TRACK_GATE)))]      # over the keeper gates
    return build_grid("tspc15_x1", islands, ["CLK", "D", "Q"], rails=("CLK", None), wires=wires)
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([tspc15_x1().to_gdstk()], out / "tspc15_x1.gds")
