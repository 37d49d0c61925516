"""Logic and drive cells a synthesised design maps onto (issue 14): NAND, NOR, AOI/OAI,
XOR/XNOR, MUX, and the stronger inverter and buffers. Schematics: cdl/<cell>.cdl.

Every cell is one row of islands routed by draw/grid.py. Columns are listed left to
right as Diff(NMOS net, PMOS net) and Gate(net); None is a diffusion without contact
(a series node). What each layout relies on:
- multi-finger stages join their gates with a poly bar on the gate track (`bars`),
  under the output's Metal1;
- oai21's NMOS fills the band (770 nm) so its VSS contact sits beside the rail and the
  series node n1 passes over it on the diffusion track (`deep`);
- Wide steps where a gate contact and a wire must sit side by side;
- xor2 (NOR2 into AOI21) has PMOS 980 nm so gate contacts fit on track 4 as well as on
  the gate track.
"""
from ..draw.grid import Wide, build_grid
from ..draw.stack import Diff, Gate, Island

# Device sizes (nm): the only numbers this module states (the kit's peers' widths).
SIZES = {
    "x1": {"wn": 740, "wp": 1120},
    # NMOS 770 nm (the full band): VSS contacts beside the rail (`deep`)
    "xnor2": {"wn": 770, "wp": 1120},
    # and PMOS 980 nm: gate contacts fit on track 4 as well, which xor2 needs
    "xor2": {"wn": 770, "wp": 980},
    # PMOS 990 nm: the widest under a top poly rail (the kit's mux2_1 core has 1 um)
    "mux2": {"wn": 770, "wp": 990},
    "oai21": {"wn": 770, "wp": 1120},
    "nand2_x2": {"wn": 720, "wp": 1120},
    "inv_x4": {"fingers": 4},
    "buf_x4": {"fingers": 4, "input_fingers": 2},
    "buf_x8": {"fingers": 8, "input_fingers": 3},   # two: 1.15x the kit's buf_8 delay (measured)
}

SUP = Diff("VSS", "VDD")


def _isl(size: str, cols: list) -> Island:
    s = SIZES[size]
    return Island(s["wn"], s["wp"], cols)


def _fingers(a: str, y: str, n: int) -> list:
    """An n-finger inverter from a supply column: S a Y a S a Y ..."""
    cols = [SUP]
    for k in range(n):
        cols += [Gate(a), Diff(y, y) if k % 2 == 0 else SUP]
    return cols


def nand2_x1():
    # NMOS Y-A-B-VSS in series; PMOS VDD-A-Y-B-VDD
    return build_grid("nand2_x1", [_isl("x1", [Diff("Y", "VDD"), Gate("A"), Diff(None, "Y"), Gate("B"), SUP])],
                      ["A", "B", "Y"])


def nor2_x1():
    return build_grid("nor2_x1", [_isl("x1", [Diff("VSS", "Y"), Gate("A"), Diff("Y", None), Gate("B"), SUP])],
                      ["A", "B", "Y"])


def aoi21_x1():
    # NMOS VSS-A2-A1-Y-B1-VSS; PMOS p-A2-VDD-A1-p-B1-Y (p joined on track 5)
    return build_grid("aoi21_x1", [_isl("x1", [Diff("VSS", "p"), Gate("A2"), Diff(None, "VDD"), Gate("A1"), Wide(),
                                               Diff("Y", "p"), Wide(), Gate("B1"), Diff("VSS", "Y")])],
                      ["A1", "A2", "B1", "Y"])


def oai21_x1():
    # NMOS n1-A2-VSS-A1-n1-B1-Y; PMOS VDD-A2-A1-Y-B1-VDD
    return build_grid("oai21_x1", [_isl("oai21", [Diff("n1", "VDD"), Gate("A2"), Diff("VSS", None), Gate("A1"),
                                                  Diff("n1", "Y"), Gate("B1"), Diff("Y", "VDD")])],
                      ["A1", "A2", "B1", "Y"], deep=True)


def nand2_x2():
    return build_grid("nand2_x2", [_isl("nand2_x2", [Diff("Y", "Y"), Wide(), Gate("A"), Diff(None, "VDD"), Gate("B"),
                                                     Diff("VSS", "Y"), Gate("B"), Diff(None, "VDD"), Gate("A"), Wide(),
                                                     Diff("Y", "Y")])],
                      ["A", "B", "Y"])


def nor2_x2():
    return build_grid("nor2_x2", [_isl("x1", [SUP, Wide(), Gate("A"), Diff("Y", None), Gate("B"), Diff("VSS", "Y"),
                                              Gate("B"), Diff("Y", None), Gate("A"), SUP])],
                      ["A", "B", "Y"])


def inv_x4():
    return build_grid("inv_x4", [_isl("x1", _fingers("A", "Y", SIZES["inv_x4"]["fingers"]))], ["A", "Y"], gate_bars=("A",))


def _buf(name: str):
    """An input inverter (A -> n1) sharing its supply column with the output inverter
    (n1 -> X); the Wide step makes room for n1's gate contact beside A's last gate."""
    k = SIZES[name]["input_fingers"]
    cols = []
    for j in range(k):   # diffusions alternate so the one before the last gate is n1
        cols += [Diff("n1", "n1") if (k - 1 - j) % 2 == 0 else SUP, Gate("A")]
    cols += [Wide()] + _fingers("n1", "X", SIZES[name]["fingers"])
    return build_grid(name, [_isl("x1", cols)], ["A", "X"], gate_bars=("A", "n1"))


def buf_x4():
    return _buf("buf_x4")


def buf_x8():
    return _buf("buf_x8")


def xnor2_x1():
    """Y = !(A ^ B) = OAI21(A, B, n) with n = NAND2(A, B). Islands: the OAI's n input
    stage (Y-n-q over VDD-n-Y); then the OAI's A||B pull-down to q beside the NAND
    (NMOS VSS-A-q-B-VSS-A-r1-B-n, PMOS Y-A-m-B-VDD-A-n-B-VDD). NMOS 770 nm (`deep`)."""
    return build_grid("xnor2_x1", [
        _isl("xnor2", [Diff("Y", "VDD"), Wide(), Gate("n"), Diff("q", "Y")]),
        _isl("xnor2", [Diff("VSS", "Y"), Gate("A"), Wide(), Diff("q", None), Gate("B"), SUP, Wide(), Gate("A"),
                       Diff(None, "n"), Gate("B"), Wide(), Diff("n", "VDD")]),
    ], ["A", "B", "Y"], deep=True)


def xor2_x1():
    """X = A ^ B = AOI21(A, B, n) with n = NOR2(A, B). Islands: the AOI (NMOS
    VSS-n-X-A-m-B-VSS, PMOS X-n-p-A-VDD-B-p), then the NOR (NMOS VSS-B-n-A-VSS, PMOS
    n-B-x-A-VDD). NMOS 770 nm: VSS contacts beside the rail leave the diffusion track
    to wires (`deep`)."""
    return build_grid("xor2_x1", [
        _isl("xor2", [Diff("VSS", "X"), Wide(), Gate("n"), Diff("X", "p"), Wide(), Gate("A"), Diff(None, "VDD"),
                      Gate("B"), Wide(), Diff("VSS", "p")]),
        _isl("xor2", [Diff("VSS", "n"), Gate("B"), Diff("n", None), Gate("A"), Wide(), SUP]),
    ], ["A", "B", "X"], deep=True)


def mux2_x1():
    """X = S ? A1 : A0 = !n6, n6 = AOI22(A0, Sb, A1, S) with its true dual as pull-up
    (A0 || Sb in series with A1 || S), so every core column is a full gate: NMOS
    VSS-Sb-A0-n6-A1-S-VSS, PMOS q-Sb-VDD-A0-q-A1-n6-S-q. Islands: the S inverter (Sb),
    the core, the output inverter. S's two gates hang on a poly rail along the cell top,
    which crosses the Metal1 of Sb and n6 (PMOS 990 nm: the widest under a top rail)."""
    return build_grid("mux2_x1", [
        _isl("mux2", [SUP, Gate("S"), Diff("Sb", "Sb")]),
        _isl("mux2", [Diff("VSS", "q"), Gate("Sb"), Diff(None, "VDD"), Gate("A0"), Diff("n6", "q"), Gate("A1"),
                      Diff(None, "n6"), Gate("S"), Diff("VSS", "q")]),
        _isl("mux2", [SUP, Gate("n6"), Diff("X", "X")]),
    ], ["A0", "A1", "S", "X"], rails=(None, "S"), deep=True)
