"""Lab 5's routing cells: configured switches of a fabric (schematics cdl/cfgmux2_x1.cdl,
cdl/cfgmux4_x1.cdl, cdl/sbtbuf_x2.cdl).

cfgmux2_x1: a transmission-gate 2:1 multiplexer selected by one configuration bit,
taken in both polarities (S and SN, a configuration latch's Q and QN), with a restoring
output (xb = !m, X = !xb). Its two gates cross: S drives TG1's NMOS and TG0's PMOS,
SN the other two, on opposite bands of the shared output m. S's halves meet on a poly
bar under m's Metal1 (draw/grid.py bars); SN's halves hang on the bottom and top poly
rails, which a strap beside the pair joins. Islands, left to right: the SN strap; the
pair A0 | TG0 | m | TG1 | A1; the output inverters.

cfgmux4_x1: two bits, encoded (FABulous' cus_mux41 style): S0 picks within a pair
(A0/A1 -> n01, A2/A3 -> n23), S1 between the pairs (-> m), each bit with its
complement, then the same output stage. One S0 bar runs under both pairs; S0N and S1N
each own a bottom and a top rail segment with a strap; S1 has its own bar.

sbtbuf_x2: a configured tri-state driver, Z = A while EN = 1, released while EN = 0.
The output is one unstacked finger whose NMOS and PMOS gates are driven apart: pu =
NAND(A, EN) drives the PMOS (VDD-[pu]-Z), pd = NOR(A, enb) the NMOS (VSS-[pd]-Z),
enb = !EN (made here, so the enable arcs are the cell's own). While EN = 0, pu = 1 and
pd = 0: both output devices are off. A stacked driver (VSS-[ab]-[EN]-Z) needs twice the
width for the same drive; this one spends two small gates instead (measured in
reports/lab5.md). Islands, left to right: the output finger and the NOR (NMOS
VSS-A-pd-enb-VSS, PMOS VDD-A-y-enb-pd), their widths; the enable inverter sharing its
supply column with the NAND (NMOS enb-EN-VSS-EN-x-A-pu, PMOS enb-EN-VDD-EN-pu-A-VDD).
pu hangs on the top poly rail from the NAND's PMOS column to the output gate; the other
gates are contacted on Metal1 (PMOS 750 nm: the widest that leaves track 4 to gate
contacts under the rail). Wide marks where the router needs the room.
"""
from ..draw.grid import Space, Split, Strap, Wide, build_grid
from ..draw.stack import Diff, Gate, Island

# Device sizes (nm): the only numbers this module states.
SIZES = {
    "tg": {"wn": 400, "wp": 400},          # transmission gates (PMOS under a rail next to a bar)
    "restore": {"wn": 400, "wp": 560},     # xb = !m
    "out": {"wn": 740, "wp": 1120},        # X = !xb, as inv_x1
    "sbt_front": {"wn": 770, "wp": 560},   # enb = !EN and pu = NAND(A, EN)
    "sbt_out": {"wn": 770, "wp": 750},     # the output finger and pd = NOR(A, enb) (PMOS under the pu rail)
}

SUP = Diff("VSS", "VDD")


def _pair(a: str, b: str, out: str, s: str, sn: str) -> Island:
    """a | TG (on while s = 0) | out | TG (on while s = 1) | b."""
    w = SIZES["tg"]
    return Island(w["wn"], w["wp"], [Diff(a, a), Split(sn, s), Diff(out, out), Split(s, sn), Diff(b, b)])


def _output(xb_first: bool = False) -> list:
    """xb = !m, X = !xb (xb_first: the restoring inverter's output column faces the pair)."""
    r, o = SIZES["restore"], SIZES["out"]
    restore = [Diff("xb", "xb"), Gate("m"), SUP] if xb_first else [SUP, Gate("m"), Diff("xb", "xb")]
    return [Island(r["wn"], r["wp"], restore), Island(o["wn"], o["wp"], [SUP, Gate("xb"), Diff("X", "X")])]


def cfgmux2_x1():
    items = [Strap("SN"), _pair("A0", "A1", "m", "S", "SN"), Space()] + _output()
    return build_grid("cfgmux2_x1", items, ["A0", "A1", "S", "SN", "X"], rails=("SN", "SN"), bars=("S",))


def cfgmux4_x1():
    # the second pair mirrored (A3 first): so it routes in 19 sites (20 unmirrored)
    items = [Strap("S0N"), _pair("A0", "A1", "n01", "S0", "S0N"), Space(), _pair("A3", "A2", "n23", "S0N", "S0"),
             Space(), Strap("S1N"), _pair("n01", "n23", "m", "S1", "S1N")] + _output(xb_first=True)
    return build_grid("cfgmux4_x1", items, ["A0", "A1", "A2", "A3", "S0", "S0N", "S1", "S1N", "X"],
                      rails=(("S0N", "S1N"), ("S0N", "S1N")), bars=("S0", "S1"))


def sbtbuf_x2():
    f, o = SIZES["sbt_front"], SIZES["sbt_out"]
    out = [Diff("Z", "Z"), Wide(), Split("pd", "pu"), SUP, Gate("A"), Diff("pd", None), Gate("enb"), Wide(),
           Diff("VSS", "pd")]
    front = [Diff("enb", "enb"), Wide(), Gate("EN"), Wide(), SUP, Gate("EN"), Wide(), Diff(None, "pu"), Wide(),
             Gate("A"), Diff("pu", "VDD")]
    return build_grid("sbtbuf_x2", [Island(o["wn"], o["wp"], out), Island(f["wn"], f["wp"], front)], ["A", "EN", "Z"],
                      rails=(None, "pu"))
