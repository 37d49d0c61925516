"""Lab 3 reference solution: tspc15_x1, the 15-transistor true single-phase clocked
flip-flop (schematic: lessonfab/cells/cdl/tspc15_x1.cdl; circuit choices: README.md).

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/tspc15_x1.gds.
The stub handed to students (stub.py) is generated from this file by removing the
part between the BEGIN STUDENT / END STUDENT markers (python -m lessonfab.grade.stub).
Besides the islands (the order of the devices along the shared diffusions) the
student draws one local connection by hand: the Metal1 of net m5, joining the two
fingers of the clocked foot N5 (their shared node with N6) under the storage island
on the track below the NMOS diffusions (draw/grid.py, Wire). The router draws the rest
around it; a wire to a wrong place is a wrong connection, and LVS names it.
"""
import sys
from pathlib import Path

from lessonfab import template as T
from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Split, Wide, Wire, build_grid, columns
from lessonfab.draw.stack import Diff, Gate, Island

# Device sizes (nm), as in the schematic: (NMOS, PMOS) width of each island.
SIZES = {"inv": {"wn": 330, "wp": 1200}, "pass": {"wn": 330, "wp": 1200}, "keep": {"wn": 330, "wp": 330},
         "slave": {"wn": 330, "wp": 800}}
SUP = Diff("VSS", "VDD")


def tspc15_x1():
    """Four islands: the inverter X = !A; P1 as two PMOS fingers; the keepers of A with
    the feet N5 (two fingers) over N6; the pass devices N2 and N8 (two fingers) with P9.
    Every clocked gate hangs on a CLK poly rail along the cell bottom, every X gate on an
    X poly rail along the top. The two N5 fingers' node m5 is drawn by hand."""
    # BEGIN STUDENT
    i, a, k, s = SIZES["inv"], SIZES["pass"], SIZES["keep"], SIZES["slave"]
    islands = [
        Island(i["wn"], i["wp"], [Diff("X", "X"), Gate("A"), SUP]),
        Island(a["wn"], a["wp"], [Diff(None, "D"), Split(None, "CLK"), Diff(None, "A"), Split(None, "CLK"),
                                  Diff(None, "D")]),
        Island(k["wn"], k["wp"], [Diff("A", "A"), Gate("X"), Diff("VSS", None), Gate("X"), Diff("m5", None),
                                  Split("CLK", "X"), Diff("Q", None), Split("CLK", "X"), Diff("m5", None), Wide(),
                                  Split(None, "Y"), Diff(None, "VDD"), Wide(), Split(None, "Q"), Wide(),
                                  Diff(None, "QB")]),
        Island(s["wn"], s["wp"], [Diff("Y", None), Split("CLK", None), Diff("X", "Q"), Split("CLK", "QB"),
                                  Diff("QB", "VDD"), Split("CLK", None), Diff("X", None)]),
    ]
    # m5 by hand: half-columns as columns() counts them, (island, column) -> index
    at = columns(islands)
    first, second = at[2, 4], at[2, 8]      # the two Diff("m5", None) of the storage island
    wires = [Wire("m5", ((first, T.TRACK_NDIFF), (first, T.TRACK_BELOW_N), (second, T.TRACK_BELOW_N),
                         (second, T.TRACK_NDIFF)))]
    return build_grid("tspc15_x1", islands, ["CLK", "D", "Q"], rails=("CLK", "X"), wires=wires)
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([tspc15_x1().to_gdstk()], out / "tspc15_x1.gds")
