"""Lab 2 reference solution: tgff_x1, a static master-slave flip-flop with
transmission gates, on the lesson-fabric row (schematic: lessonfab/cells/cdl/tgff_x1.cdl).

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/tgff_x1.gds.
The stub handed to students (stub.py) is generated from this file by removing the
part between the BEGIN STUDENT / END STUDENT markers (python -m lessonfab.grade.stub).
Besides the islands (the order of the devices along the shared diffusions) the
student draws the master latch's output stage by hand: the Metal1 of net m, from the
transmission gate's two diffusions to the gate of the master inverter (draw/grid.py,
Wire). The router draws the rest around it; a wire to a wrong place is a wrong
connection, and LVS names it.
"""
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab import template as T
from lessonfab.draw.grid import Split, Wide, Wire, build_grid, columns
from lessonfab.draw.stack import Diff, Gate, Island

# Device sizes (nm), as in the schematic.
SIZES = {"clock": {"wn": 400, "wp": 560}, "latch": {"wn": 400, "wp": 560}, "out": {"wn": 740, "wp": 1120}}
SUP = Diff("VSS", "VDD")


def tgff_x1():
    """Islands of shared diffusion, left to right: local clock, master, slave, slave
    inverter, output inverter; clkb on a poly rail at the bottom, clkp at the top."""
    # BEGIN STUDENT
    k, a, o = SIZES["clock"], SIZES["latch"], SIZES["out"]

    def latch(d, q, fb, first, second):
        return [Diff("VSS", None), Split(fb, None), Diff(None, d), Gate(first), Diff(q, q), Gate(second),
                Diff(d, None), Split(None, fb)]
    islands = [
        Island(k["wn"], k["wp"], [Diff("clkb", "clkb"), Wide(), Gate("CLK"), SUP, Gate("clkb"), Wide(),
                                  Diff("clkp", "clkp")]),
        Island(a["wn"], a["wp"], latch("D", "m", "mb", "clkp", "clkb") + [SUP, Gate("m"), Wide(), Diff("mb", "mb")]),
        Island(a["wn"], a["wp"], latch("mb", "s", "sb", "clkb", "clkp") + [Diff(None, "VDD")]),
        Island(a["wn"], a["wp"], [Diff("sb", "sb"), Wide(), Gate("s"), Wide(), SUP]),
        Island(o["wn"], o["wp"], [SUP, Gate("s"), Diff("Q", "Q")]),
    ]
    # net m by hand: half-columns as columns() counts them, (island, column) -> index
    at = columns(islands)
    m, m_gate = at[1, 4], at[1, 9]          # the diffusion Diff("m", "m") and the inverter's Gate("m")
    wires = [Wire("m", ((m, T.TRACK_NDIFF), (m, T.TRACK_PDIFF))),      # joins the two diffusions
             Wire("m", ((m, T.TRACK_GATE), (m_gate, T.TRACK_GATE)))]   # along the gate track to the gate
    return build_grid("tgff_x1", islands, ["CLK", "D", "Q"], rails=("clkb", "clkp"), wires=wires)
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([tgff_x1().to_gdstk()], out / "tgff_x1.gds")
