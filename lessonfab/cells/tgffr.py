"""tgffr_x1: static master-slave D flip-flop with asynchronous active-low reset
(tgff_x1's circuit plus four reset devices), Q = D at the rising edge of CLK, Q = 0
while RESET_B = 0. Schematic: cdl/tgffr_x1.cdl.

All twenty latch devices share one island; its column order (each gate column an
NMOS over a PMOS, every diffusion shared, internal stack nodes without contacts) was
found by enumerating the orders in which both bands run unbroken or break only at an
NMOS- or PMOS-only gate, keeping those where every clock gate is a full poly column
or hangs on its poly rail (clkb below, clkp above), then routing the ones with the
fewest nets across any column:

NMOS  VSS|s|sb  mb|clkp|s|clkb|nf2|sb|y|RESET_B|VSS|m|x|RESET_B|mb  D|clkb|m|clkp|nf1|mb|VSS
PMOS  sb|s|VDD|sb|pf2|clkp|s|clkb|mb  s|RESET_B|VDD|m|mb|RESET_B|VDD|mb|pf1|clkb|m|clkp|D

Islands, left to right: the output inverter Q = !s (wide); the latches: the slave
inverter sb = !s, TG2 and the slave feedback (NMOS sb, clkb, RESET_B in series; PMOS
sb, clkp), the reset pull-up of s on the RESET_B column that also cuts the slave
feedback, the master NAND mb = !(m & RESET_B), the master feedback and TG1; the
local clock (clkb = !CLK, clkp = CLK). Wide marks where the router needs the room.
"""
from ..draw.grid import Split, Wide, build_grid
from ..draw.stack import Diff, Gate, Island

# Device sizes (nm): the only numbers this module states.
SIZES = {
    "clock": {"wn": 400, "wp": 560},     # clock inverters
    "latch": {"wn": 400, "wp": 560},     # gates, feedbacks, NAND, slave inverter, reset devices
    "out": {"wn": 740, "wp": 1120},      # output inverter
}

SUP = Diff("VSS", "VDD")
RAILS = ("clkb", "clkp")   # bottom poly rail, top poly rail
RB = "RESET_B"


def _islands():
    k, a, o = SIZES["clock"], SIZES["latch"], SIZES["out"]
    out = Island(o["wn"], o["wp"], [Diff("Q", "Q"), Gate("s"), SUP])
    slave = [Diff("VSS", "sb"), Wide(), Gate("s"), Wide(), Diff("sb", "VDD"), Split(None, "sb"), Diff("mb", None),
             Gate("clkp"), Diff("s", "s"), Gate("clkb"), Diff(None, "mb"), Split("sb", None), Wide(), Diff(None, "s"),
             Wide(), Gate(RB)]
    master = [SUP, Gate("m"), Diff(None, "mb"), Gate(RB), Wide(), Diff("mb", "VDD"), Wide(), Split(None, "mb"), Wide(),
              Diff("D", None), Gate("clkb"), Diff("m", "m"), Gate("clkp"), Diff(None, "D"), Split("mb", None),
              Diff("VSS", None)]
    latches = Island(a["wn"], a["wp"], slave + master)
    clock = Island(k["wn"], k["wp"], [Diff("clkb", "clkb"), Wide(), Gate("CLK"), SUP, Gate("clkb"), Wide(),
                                      Diff("clkp", "clkp")])
    return [out, latches, clock]


def tgffr_x1():
    return build_grid("tgffr_x1", _islands(), ["CLK", "D", RB, "Q"], rails=RAILS)
