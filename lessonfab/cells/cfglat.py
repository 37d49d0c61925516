"""cfglat_x1: a static configuration latch with write enable (lab 4), Q = D while
WE = 1, held while WE = 0; outputs Q and QN. Schematic: cdl/cfglat_x1.cdl.

Two islands. The storage island, left to right: D | transmission gate (a split gate:
NMOS on WE, PMOS on wen) | m | the keeper, two QN gates in series with an uncontacted
diffusion between them (the keeper is half as strong as the gate writing through the
transmission gate) | the supply column shared with the inverter QN = !m | QN. Then the
local inverter wen = !WE and the output Q = !QN sharing their supply column.
Two poly rails: WE along the bottom (the transmission gate's NMOS half and the wen
inverter), QN along the top (both keeper gates and the output inverter), so only m, wen
and the pins need Metal1 across the cell; QN joins its rail beside its own diffusion
(the widened step before it leaves room for that pad).
"""
from ..draw.grid import Split, Wide, build_grid
from ..draw.stack import Diff, Gate, Island

# Device sizes (nm): the only numbers this module states.
SIZES = {"core": {"wn": 460, "wp": 560}, "io": {"wn": 460, "wp": 560}}

SUP = Diff("VSS", "VDD")
RAILS = ("WE", "QN")   # bottom poly rail, top poly rail


def _islands():
    c, o = SIZES["core"], SIZES["io"]
    core = Island(c["wn"], c["wp"], [Diff("D", "D"), Split("WE", "wen"), Diff("m", "m"),
                                     Gate("QN"), Diff(None, None), Gate("QN"), SUP, Gate("m"), Wide(),
                                     Diff("QN", "QN")])
    io = Island(o["wn"], o["wp"], [Diff("wen", "wen"), Gate("WE"), SUP, Gate("QN"), Diff("Q", "Q")])
    return [core, io]


def cfglat_x1():
    return build_grid("cfglat_x1", _islands(), ["D", "WE", "Q", "QN"], rails=RAILS)
