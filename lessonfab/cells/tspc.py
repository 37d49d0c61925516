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

lrff_x1 (schematic cdl/lrff_x1.cdl): a 19-transistor static single-phase flip-flop,
tspc15_x1's master with a static slave latch and an output inverter. P1 (two fingers),
N4 and N5 hang on the CLK poly rail, the X gates on a top poly rail. Islands, left to
right: the inverter X = !A (N1, P2); P1; the keepers of A (N3 with P3, N6 with P4, the
foot N5 with P5, P6); the slave (N4 passing X into QB, QB = !S by N7 and P7-P8, S = !QB
by N8 and P10-P9); the output Q = !QB.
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
    "lrff_inv": {"wn": 460, "wp": 1200},     # N1, P2
    "lrff_keep": {"wn": 460, "wp": 330},     # N3 N6 N5; P3-P6
    "lrff_slave": {"wn": 460, "wp": 330},    # N4 N7 N8; P7-P10
    "lrff_out": {"wn": 460, "wp": 560},      # N9, P11
}

SUP = Diff("VSS", "VDD")


def tspc_islands(sizes=SIZES):
    """tspc15_x1's four islands at the widths sizes (SIZES' keys; lab 7 passes its own
    "tspc_keep"), left to right: the inverter, P1, the keepers of A with the feet N5-N6 and
    P5, P8, the pass devices with P9."""
    i, a, k, s = (sizes[n] for n in ("tspc_inv", "tspc_pass", "tspc_keep", "tspc_slave"))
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
    return build_grid("tspc15_x1", tspc_islands(), ["CLK", "D", "Q"], rails=("CLK", "X"))



def _lrff_islands():
    i, a, k, s, o = (SIZES[n] for n in ("lrff_inv", "tspc_pass", "lrff_keep", "lrff_slave", "lrff_out"))
    inv = Island(i["wn"], i["wp"], [Diff("X", "X"), Gate("A"), SUP])
    pass_ = Island(a["wn"], a["wp"], [Diff(None, "D"), Split(None, "CLK"), Diff(None, "A"), Split(None, "CLK"),
                                      Diff(None, "D")])
    keep = Island(k["wn"], k["wp"], [Diff("A", "A"), Gate("X"), Diff("VSS", None), Gate("X"), Diff("m", None),
                                     Split("CLK", "X"), Diff("S", None), Split(None, "X"), Diff(None, "VDD")])
    slave = Island(s["wn"], s["wp"], [Diff("X", None), Split("CLK", None), Diff("QB", "QB"), Gate("S"),
                                      Diff("VSS", None), Split(None, "S"), Diff("VSS", "VDD"), Gate("QB"),
                                      Diff("S", None), Split(None, "QB"), Diff(None, "S")])
    out = Island(o["wn"], o["wp"], [SUP, Gate("QB"), Diff("Q", "Q")])
    return [inv, pass_, keep, slave, out]


def lrff_x1():
    return build_grid("lrff_x1", _lrff_islands(), ["CLK", "D", "Q"], rails=("CLK", "X"))
