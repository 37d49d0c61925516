"""Single-phase clocked flip-flops (lab 3), Q = D at the rising edge of CLK.

tspc15_x1 (schematic cdl/tspc15_x1.cdl): a 15-transistor TSPC flip-flop. Every
clocked NMOS foot (N2, N5, N8) hangs on the poly rail along the cell bottom, so
CLK needs Metal1 only to the PMOS pass gate P1 and its pin. Islands, left to
right: P1 alone (D -> A, PMOS only); the two dynamic stages sharing their supply
column, X = !A (P2 over N1-N2) mirrored against Q = !X (P9-P6 over N6-N5);
the weak storage: the keeper P4-P3-P7 (PMOS only) and QB = !Q (P8-P5 over N7-N8),
sharing VDD.
"""
from ..draw.grid import Split, Wide, build_grid
from ..draw.stack import Diff, Gate, Island

# Device sizes (nm): the only numbers this module states.
SIZES = {
    "tspc_pass": {"wn": 300, "wp": 800},     # P1 (PMOS only: wn places no device)
    "tspc_stage": {"wn": 460, "wp": 800},    # N1 N2 N5 N6, P2 P6 P9
    "tspc_keep": {"wn": 460, "wp": 330},     # N7 N8, P3 P4 P5 P7 P8
}

SUP = Diff("VSS", "VDD")


def _tspc_islands():
    a, s, k = SIZES["tspc_pass"], SIZES["tspc_stage"], SIZES["tspc_keep"]
    pass_ = Island(a["wn"], a["wp"], [Diff(None, "D"), Split(None, "CLK"), Diff(None, "A")])
    stages = Island(s["wn"], s["wp"], [Diff("X", "X"), Gate("A"), Diff(None, "VDD"), Split("CLK", None), SUP,
                                       Split("CLK", "X"), Diff(None, None), Gate("X"), Diff("Q", "Q")])
    keep = Island(k["wn"], k["wp"], [Diff(None, "Q"), Split(None, "QB"), Diff(None, None), Split(None, "QB"),
                                     Diff(None, None), Split(None, "QB"), SUP,
                                     Split("CLK", "Q"), Diff(None, None), Gate("Q"), Diff("QB", "QB")])
    return [pass_, stages, keep]


def tspc15_x1():
    return build_grid("tspc15_x1", _tspc_islands(), ["CLK", "D", "Q"], rails=("CLK", None))

