"""Single-phase clocked flip-flops (lab 3), Q = D at the rising edge of CLK.

tspc15_x1 (schematic cdl/tspc15_x1.cdl): a 15-transistor TSPC flip-flop. Every
clocked NMOS foot (N2, N5, N8) hangs on the poly rail along the cell bottom, so
CLK needs Metal1 only to the PMOS pass gate P1 and its pin. Islands, left to
right: P1 alone (D -> A, PMOS only); the two dynamic stages sharing their supply
column, X = !A (P2 over N1-N2) mirrored against Q = !X (P9-P6 over N6-N5);
the weak storage: the keeper P4-P3-P7 (PMOS only) and QB = !Q (P8-P5 over N7-N8),
sharing VDD.

lrff_x1 (schematic cdl/lrff_x1.cdl): a 19-transistor single-phase flip-flop. The
clocked feet N3, N5 and the header P1 hang on the CLK poly rail along the cell
bottom. Islands, left to right: the input stage (A = !D, N1 and P2 on K); the header
P1 over the foot N3 beside stage 2 (X = !A, P3 from K, N2 on m2): K and m2 share a
column, K runs back to P2 over the supply column; the X keeper (P8-P9 from VDD,
N9-N10 on the foot m2, which runs under it on track 1); stage 3 (S = !X, N5 on S over
N4); the S keeper (P6-P7, N7-N8 from Q); the output Q = !S. The keepers are 330 nm
islands, the least width with a contact on the diffusion track.
"""
from ..draw.grid import Split, Wide, build_grid
from ..draw.stack import Diff, Gate, Island

# Device sizes (nm): the only numbers this module states.
SIZES = {
    "tspc_pass": {"wn": 300, "wp": 800},     # P1 (PMOS only: wn places no device)
    "tspc_stage": {"wn": 460, "wp": 800},    # N1 N2 N5 N6, P2 P6 P9
    "tspc_keep": {"wn": 460, "wp": 330},     # N7 N8, P3 P4 P5 P7 P8
    "lrff_front": {"wn": 400, "wp": 560},    # N1 N2 N3, P1 P2 P3
    "lrff_main": {"wn": 460, "wp": 560},     # N4 N5 N6, P4 P5
    "lrff_keep": {"wn": 330, "wp": 330},     # N7-N10, P6-P9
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



def _lrff_islands():
    f, m, k = SIZES["lrff_front"], SIZES["lrff_main"], SIZES["lrff_keep"]
    input_ = Island(f["wn"], f["wp"], [Diff("A", "A"), Gate("D"), Diff("VSS", "K")])
    stage2 = Island(f["wn"], f["wp"], [SUP, Gate("CLK"), Diff("m2", "K"), Gate("A"), Diff("X", "X")])
    keep_x = Island(k["wn"], k["wp"], [Diff("X", "X"), Gate("S"), Diff(None, None), Gate("S"), Diff("m2", "VDD")])
    stage3 = Island(m["wn"], m["wp"], [SUP, Gate("X"), Diff(None, "S"), Split("CLK", None), Diff("S", None)])
    keep_s = Island(k["wn"], k["wp"], [Diff("S", "S"), Gate("Q"), Diff(None, None), Gate("Q"), SUP])
    out = Island(m["wn"], m["wp"], [SUP, Gate("S"), Diff("Q", "Q")])
    return [input_, stage2, keep_x, stage3, keep_s, out]


def lrff_x1():
    return build_grid("lrff_x1", _lrff_islands(), ["CLK", "D", "Q"], rails=("CLK", None))
