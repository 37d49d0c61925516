"""tgff_x1: static master-slave D flip-flop (transmission gates, C2MOS feedback),
Q = D at the rising edge of CLK. Schematic: cdl/tgff_x1.cdl.

Each latch's transmission gate and clocked feedback share one diffusion, their
clock gates paired across the bands so every clock gate is a full poly column:
NMOS  ... nf | clkp | m | clkb | D       (TG1 NMOS on clkb, feedback NMOS on clkp)
PMOS  D | clkp | m | clkb | pf ...       (TG1 PMOS on clkp, feedback PMOS on clkb)
The feedback's data device (gate mb, resp. sb) is an NMOS-only gate at one end and
a PMOS-only gate at the other. All clkb gates hang on a poly rail along the cell
bottom, all clkp gates on one along the top, each reached from its clock inverter's
output; draw/route.py routes the rest on Metal1.

Islands, left to right: the local clock (clkb = !CLK, clkp = CLK); the master
latch with its inverter m -> mb; the slave latch; the slave inverter s -> sb (its
output faces the slave latch; s passes under it on track 1); the output inverter
Q = !s.
"""
from ..draw.grid import Split, Wide, build_grid
from ..draw.stack import Diff, Gate, Island

# Device sizes (nm): the only numbers this module states.
SIZES = {
    "clock": {"wn": 400, "wp": 560},     # clock inverters
    "latch": {"wn": 400, "wp": 560},     # transmission gates, feedbacks, latch inverters
    "out": {"wn": 740, "wp": 1120},      # output inverter
}

SUP = Diff("VSS", "VDD")
RAILS = ("clkb", "clkp")   # bottom poly rail, top poly rail


def _latch(d: str, q: str, fb: str, first: str, second: str) -> list:
    """Columns of one latch core: the transmission gate from d to q and the clocked
    feedback on fb, clock gates first then second (left to right)."""
    return [Diff("VSS", None), Split(fb, None), Diff(None, d), Gate(first), Diff(q, q), Gate(second),
            Diff(d, None), Split(None, fb)]


def _islands():
    k, a, o = SIZES["clock"], SIZES["latch"], SIZES["out"]
    clock = Island(k["wn"], k["wp"], [Diff("clkb", "clkb"), Wide(), Gate("CLK"), SUP, Gate("clkb"), Wide(),
                                      Diff("clkp", "clkp")])
    master = Island(a["wn"], a["wp"], _latch("D", "m", "mb", "clkp", "clkb")
                    + [SUP, Gate("m"), Wide(), Diff("mb", "mb")])
    slave = Island(a["wn"], a["wp"], _latch("mb", "s", "sb", "clkb", "clkp") + [Diff(None, "VDD")])
    slave_inv = Island(a["wn"], a["wp"], [Diff("sb", "sb"), Wide(), Gate("s"), Wide(), SUP])
    out = Island(o["wn"], o["wp"], [SUP, Gate("s"), Diff("Q", "Q")])
    return [clock, master, slave, slave_inv, out]


def tgff_x1():
    return build_grid("tgff_x1", _islands(), ["CLK", "D", "Q"], rails=RAILS)
