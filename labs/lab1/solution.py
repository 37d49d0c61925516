"""Lab 1 reference solution: the inverter inv_x1 and the tap cell, drawn rectangle by
rectangle on the lesson-fabric row.

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/inv_x1.gds and
OUTDIR/tap.gds. The stub handed to students (stub.py) is generated from this file by
removing the parts between the BEGIN STUDENT / END STUDENT markers
(python -m lessonfab.grade.stub labs/lab1/solution.py).

Every coordinate comes from the rule table (rule("Cnt_f"), ...) or a template name
(T.HEIGHT, T.COL0_X, ...), never a typed number: edit a rule and the shapes move.
Units are integer nanometres on the 5 nm grid; y = 0 is the VSS rail's centre.
"""
import sys
from pathlib import Path

from lessonfab import layers as L
from lessonfab import template as T
from lessonfab.draw.canvas import Canvas, write_gds
from lessonfab.rules import rule

# Device sizes (nm): NMOS and PMOS widths of the inverter.
SIZES = {"wn": 740, "wp": 1120}


def frame(c: Canvas, width: int) -> None:
    """What every cell of the row shares and abutment joins: the VSS and VDD rails on
    Metal1 (centred on the cell's bottom and top edges), the NWell over the PMOS half
    (NW.a wide even for one site), the pSD band over the PMOS devices, the boundary."""
    # BEGIN STUDENT
    c.width = width
    rail = T.RAIL_W // 2
    c.rect(L.METAL1, 0, -rail, width, rail, net="VSS")
    c.rect(L.METAL1, 0, T.HEIGHT - rail, width, T.HEIGHT + rail, net="VDD")
    c.rect(L.NWELL, -T.NWELL_SIDE_EXT, T.WELL_EDGE, width + T.NWELL_SIDE_EXT, T.NWELL_TOP)
    c.rect(L.PSD, 0, T.WELL_EDGE, width, T.PSD_TOP)
    c.rect(L.PRBOUNDARY, 0, 0, width, T.HEIGHT)
    c.label("VSS", width // 2, 0)
    c.label("VDD", width // 2, T.HEIGHT)
    # END STUDENT


def pins(c: Canvas, nets) -> None:
    """Every Metal1 shape of these nets repeated on Metal1 pin (8/2): what the LEF port holds."""
    # BEGIN STUDENT
    for net in nets:
        for r in c.on(L.METAL1, net):
            c.rect(L.METAL1_PIN, r.x0, r.y0, r.x1, r.y1, net=net)
    # END STUDENT


def inv_x1() -> Canvas:
    """Y = !A. One gate between two contacted diffusion columns:

         VDD rail ==========================
             |VDD|        |   |
        P    [c]   poly   [c] | Y strap
             [c]    |     [c] |
        A pad [c]---+     |   |   (gate track, between the bands)
        N    [c]    |     [c] |
             |VSS|        |   |
         VSS rail ==========================
    """
    # BEGIN STUDENT
    c = Canvas("inv_x1")
    hc = T.CONT // 2
    act = hc + rule("Cnt_c")                      # Activ beyond a contact's centre (Cnt.c)
    xs = T.COL0_X                                 # supply column (sources)
    xg = xs + T.DIFF_PITCH // 2                   # gate: Cnt.f from both columns' contacts
    xd = xs + T.DIFF_PITCH                        # output column (drains)
    width = -(-(xd + act + T.ACT_EDGE) // T.SITE) * T.SITE   # whole sites, Act.b/2 to the side
    frame(c, width)

    n0, n1 = T.N_ACTIV_BOT, T.N_ACTIV_BOT + SIZES["wn"]
    p0, p1 = T.P_ACTIV_TOP - SIZES["wp"], T.P_ACTIV_TOP
    c.rect(L.ACTIV, xs - act, n0, xd + act, n1)
    c.rect(L.ACTIV, xs - act, p0, xd + act, p1)
    c.rect(L.GATPOLY, xg - T.GATE_L // 2, n0 - rule("Gat_c"), xg + T.GATE_L // 2, p1 + rule("Gat_c"), net="A")

    def contacts(x, lo, hi):
        """Contacts up a column from lo, CONT_PITCH apart (Cnt.b), none past hi; their y span."""
        ys = range(lo, hi - T.CONT + 1, T.CONT_PITCH)
        for y in ys:
            c.rect(L.CONT, x - hc, y, x + hc, y + T.CONT)
        return ys[0], ys[-1] + T.CONT

    # a strap that is not a rail keeps M1.b from the rails, its contacts M1.c1 inside it
    low = T.RAIL_W // 2 + rule("M1_b") + rule("M1_c1")
    n_lo, n_hi = max(n0 + rule("Cnt_c"), low), n1 - rule("Cnt_c")
    p_lo, p_hi = p0 + rule("Cnt_c"), min(p1 - rule("Cnt_c"), T.HEIGHT - low)
    hw, e = T.WIRE_W // 2, rule("M1_c1")
    bot, top = contacts(xs, n_lo, n_hi)
    c.rect(L.METAL1, xs - hw, 0, xs + hw, top + e, net="VSS")
    bot, top = contacts(xs, p_lo, p_hi)
    c.rect(L.METAL1, xs - hw, bot - e, xs + hw, T.HEIGHT, net="VDD")
    y_bot, _ = contacts(xd, n_lo, n_hi)
    _, y_top = contacts(xd, p_lo, p_hi)
    c.rect(L.METAL1, xd - hw, y_bot - e, xd + hw, y_top + e, net="Y")

    # the gate contact on the gate track, at the first site centre (A's pin), on a poly pad
    gy, xa, pp = T.track_y(T.TRACK_GATE), T.M2_OFFSET, T.POLY_PAD // 2
    c.rect(L.GATPOLY, xa - pp, gy - pp, xg + T.GATE_L // 2, gy + pp, net="A")
    c.rect(L.CONT, xa - hc, gy - hc, xa + hc, gy + hc)
    c.rect(L.METAL1, T.M1_EDGE, gy - T.PAD_H // 2, T.M1_EDGE + T.PAD_W, gy + T.PAD_H // 2, net="A")

    # Y's pin: a Via1 landing on the site centre left of the strap, on the NMOS track
    xy, ty = xd // T.SITE * T.SITE + T.M2_OFFSET, T.track_y(T.TRACK_N)
    c.rect(L.METAL1, xy - T.ACCESS_W // 2, ty - T.ACCESS_L // 2, xy + T.ACCESS_W // 2, ty + T.ACCESS_L // 2, net="Y")
    pins(c, ("A", "Y", "VDD", "VSS"))
    c.label("A", xa, gy)
    c.label("Y", xy, ty)
    return c
    # END STUDENT


def tap() -> Canvas:
    """The only cell with ties: an N+ well tie on the VDD rail (Activ in NWell, no pSD),
    a P+ substrate tie (Activ in pSD) strapped to the VSS rail, both on the middle site."""
    # BEGIN STUDENT
    c = Canvas("tap")
    width = T.TAP_SITES * T.SITE
    frame(c, width)
    x, hc = width // 2, T.CONT // 2
    # well tie: along the VDD rail, inset so taps side by side keep Act.b and NW.e holds
    c.rect(L.ACTIV, T.WELL_TIE_INSET, T.HEIGHT - T.TIE_HALF, width - T.WELL_TIE_INSET, T.HEIGHT + T.TIE_HALF)
    c.rect(L.CONT, x - hc, T.HEIGHT - hc, x + hc, T.HEIGHT + hc)
    # substrate tie: pSD inset from the bottom edge (flipped rows' gates keep pSD.j)
    y0 = T.TAP_PSD_BOT + rule("pSD_c1")
    yc = y0 + T.TIE_HALF
    c.rect(L.ACTIV, x - T.TIE_LEN // 2, y0, x + T.TIE_LEN // 2, y0 + 2 * T.TIE_HALF)
    c.rect(L.PSD, x - T.TIE_PSD // 2, T.TAP_PSD_BOT, x + T.TIE_PSD // 2, T.TAP_PSD_BOT + T.TIE_PSD)
    c.rect(L.CONT, x - hc, yc - hc, x + hc, yc + hc)
    c.rect(L.METAL1, x - T.WIRE_W // 2, 0, x + T.WIRE_W // 2, yc + hc + rule("M1_c1"), net="VSS")
    pins(c, ("VDD", "VSS"))
    return c
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([inv_x1().to_gdstk()], out / "inv_x1.gds")
    write_gds([tap().to_gdstk()], out / "tap.gds")
