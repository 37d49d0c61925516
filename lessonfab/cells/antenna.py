"""The antenna diode cell: an N+ diffusion in the substrate (the kit's dantenna,
marked by Recog diode) on the input A, so a router can drain the charge a long wire
collects onto the gates it drives (ORFS repair_antennas, LEF CLASS CORE ANTENNACELL).

      site 0     site 1
    +----------+----------+   VDD
    |                     |
    |  A =======+======= A |  track 3: Via1 landings on both site centres
    |  +--------|-------+  |
    |  |  N+    #       |  |  NMOS band: Activ under Recog diode,
    |  |  Activ #  Cont |  |  one contact column under A's strap
    |  +--------#-------+  |
    +---------------------+   VSS
"""
from .. import layers as L
from .. import template as T
from ..draw.canvas import Canvas
from ..draw.row import frame, pin, power_pins, site_centres
from ..draw.stack import _contacts
from ..rules import rule

SIZES = {"antenna": {"sites": 2}}


def antenna():
    c = Canvas("antenna")
    frame(c, SIZES["antenna"]["sites"])
    x0, x1 = T.ACT_EDGE, c.width - T.ACT_EDGE
    y0, y1 = T.N_ACTIV_BOT, T.N_ACTIV_TOP
    c.rect(L.ACTIV, x0, y0, x1, y1)
    c.rect(L.RECOG_DIODE, x0, y0, x1, y1)
    xc = c.width // 2
    cs = _contacts(y0, y1, False, True)
    for a, b in cs:
        c.rect(L.CONT, xc - T.CONT // 2, a, xc + T.CONT // 2, b)
    gy = T.track_y(T.TRACK_GATE)
    hw = T.WIRE_W // 2
    c.rect(L.METAL1, xc - hw, cs[0][0] - rule("M1_c1"), xc + hw, gy + T.ACCESS_W // 2, net="A")
    sx = list(site_centres(c))
    bar = c.rect(L.METAL1, sx[0] - T.ACCESS_L // 2, gy - T.ACCESS_W // 2, sx[-1] + T.ACCESS_L // 2,
                 gy + T.ACCESS_W // 2, net="A")
    pin(c, "A", bar.__class__(sx[0] - T.ACCESS_L // 2, bar.y0, sx[0] + T.ACCESS_L // 2, bar.y1))
    power_pins(c)
    return c
