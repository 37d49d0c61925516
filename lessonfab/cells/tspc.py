"""Single-phase clocked flip-flops (lab 3), Q = D at the rising edge of CLK.

tspc15_x1 (schematic cdl/tspc15_x1.cdl, issue 12): a 15-transistor TSPC flip-flop in
which every node gating an NMOS is driven in every state. Every clocked gate hangs on
the CLK poly rail along the cell bottom: P1 (two PMOS fingers, D | CLK | A | CLK | D),
N2, and N5 and N8 widened to 2x N2 as two fingers each. Every X gate hangs on a second
poly rail along the top (the keeper stack, N6, N7), so X needs Metal1 only from the
inverter to that rail and to N8. Islands, left to right: the inverter X = !A (N1, P2);
P1; the keepers of A (N7 with P3, N6 with P4, the feet N5 with P6 and P7, then P5 from
Y and P8 restoring QB from Q; widened steps around P5 and P8 leave room for Y, Q and
QB to pass their pads); the pass devices N2 (X -> Y) and N8 (X -> QB) with P9 (Q from QB).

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

# Device sizes (nm): the only numbers this module states. One width per island and
# band; a device drawn as two fingers is twice its island's width (cdl/tspc15_x1.cdl).
SIZES = {
    "tspc_inv": {"wn": 330, "wp": 1200},     # N1, P2
    "tspc_pass": {"wn": 330, "wp": 1200},    # P1, two fingers (PMOS only: wn places no device)
    "tspc_keep": {"wn": 330, "wp": 330},     # N7 N6, N5 (two fingers); P3 P4 P6 P7 P5 P8
    "tspc_slave": {"wn": 330, "wp": 800},    # N2, N8 (two fingers); P9
    "lrff_front": {"wn": 400, "wp": 560},    # N1 N2 N3, P1 P2 P3
    "lrff_main": {"wn": 460, "wp": 560},     # N4 N5 N6, P4 P5
    "lrff_keep": {"wn": 330, "wp": 330},     # N7-N10, P6-P9
}

SUP = Diff("VSS", "VDD")


def _tspc_islands():
    i, a, k, s = (SIZES[n] for n in ("tspc_inv", "tspc_pass", "tspc_keep", "tspc_slave"))
    inv = Island(i["wn"], i["wp"], [Diff("X", "X"), Gate("A"), SUP])
    pass_ = Island(a["wn"], a["wp"], [Diff(None, "D"), Split(None, "CLK"), Diff(None, "A"), Split(None, "CLK"),
                                      Diff(None, "D")])
    keep = Island(k["wn"], k["wp"], [Diff("A", "A"), Gate("X"), Diff("VSS", None), Gate("X"), Diff("m5", None),
                                     Split("CLK", "X"), Diff("Q", None), Split("CLK", "X"), Diff("m5", None), Wide(),
                                     Split(None, "Y"), Diff(None, "VDD"), Wide(), Split(None, "Q"), Wide(),
                                     Diff(None, "QB")])
    slave = Island(s["wn"], s["wp"], [Diff("Y", None), Split("CLK", None), Diff("X", "Q"), Split("CLK", "QB"),
                                      Diff("QB", "VDD"), Split("CLK", None), Diff("X", None)])
    return [inv, pass_, keep, slave]


def tspc15_x1():
    return build_grid("tspc15_x1", _tspc_islands(), ["CLK", "D", "Q"], rails=("CLK", "X"))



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
