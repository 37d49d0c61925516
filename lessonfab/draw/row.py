"""The row frame every cell shares: rails, NWell, pSD band, prBoundary."""
from .. import layers as L
from .. import template as T
from .canvas import Canvas


def frame(c: Canvas, sites: int, psd_band: bool = True) -> None:
    """Draw the parts of the template that abut: rails on Metal1, the NWell and the
    PMOS pSD band over the full width, and the placement boundary."""
    w = sites * T.SITE
    c.width = w
    half = T.RAIL_W // 2
    c.rect(L.METAL1, 0, -half, w, half, net="VSS")
    c.rect(L.METAL1, 0, T.HEIGHT - half, w, T.HEIGHT + half, net="VDD")
    c.label("VSS", w // 2 // T.GRID * T.GRID, 0)
    c.label("VDD", w // 2 // T.GRID * T.GRID, T.HEIGHT)
    c.rect(L.NWELL, -T.NWELL_SIDE_EXT, T.WELL_EDGE, w + T.NWELL_SIDE_EXT, T.NWELL_TOP)
    if psd_band:
        c.rect(L.PSD, 0, T.WELL_EDGE, w, T.PSD_TOP)
    c.rect(L.PRBOUNDARY, 0, 0, w, T.HEIGHT)


def site_centres(c: Canvas):
    return range(T.M2_OFFSET, c.width, T.SITE)


def pin(c: Canvas, net: str, access) -> None:
    """Make net a pin: every Metal1 shape of the net is repeated on 8/2 (what the LEF
    port holds), the label on 8/25 sits at the Via1 access point (a site centre on a track)."""
    for r in c.on(L.METAL1, net):
        c.rect(L.METAL1_PIN, r.x0, r.y0, r.x1, r.y1, net=net)
    cx = (access.x0 + access.x1) // 2 // T.GRID * T.GRID
    cy = (access.y0 + access.y1) // 2 // T.GRID * T.GRID
    c.label(net, cx, cy)


def power_pins(c: Canvas) -> None:
    """VDD and VSS: their Metal1 (rails and straps) on 8/2 as well."""
    for net in ("VDD", "VSS"):
        for r in c.on(L.METAL1, net):
            c.rect(L.METAL1_PIN, r.x0, r.y0, r.x1, r.y1, net=net)
