"""Substrate and well ties: only the tap cell draws them."""
from .. import layers as L
from .. import template as T
from ..rules import rule
from .canvas import Canvas


def _contact_on(c: Canvas, x: int, y: int):
    h = T.CONT // 2
    c.rect(L.CONT, x - h, y - h, x + h, y + h)


def well_tie(c: Canvas, x: int) -> None:
    """N+ Activ in NWell, centred on the VDD rail (no pSD there by the template), as
    long as the tap allows (template row well_tie_inset): taps in the rows above and
    below share this rail at any site offset, and their ties then merge or keep Act.b."""
    y = T.HEIGHT
    c.rect(L.ACTIV, T.WELL_TIE_INSET, y - T.TIE_HALF, c.width - T.WELL_TIE_INSET, y + T.TIE_HALF)
    _contact_on(c, x, y)


def substrate_tie(c: Canvas, x: int) -> None:
    """P+ Activ in PWell inside the cell, pSD inset from the bottom edge (template
    row tap_psd_bottom), strapped to the VSS rail on Metal1."""
    y0 = T.TAP_PSD_BOT + rule("pSD_c1")
    yc = y0 + T.TIE_HALF
    c.rect(L.ACTIV, x - T.TIE_LEN // 2, y0, x + T.TIE_LEN // 2, y0 + 2 * T.TIE_HALF)
    half = T.TIE_PSD // 2
    c.rect(L.PSD, x - half, T.TAP_PSD_BOT, x + half, T.TAP_PSD_BOT + 2 * half)
    _contact_on(c, x, yc)
    hw = T.WIRE_W // 2
    c.rect(L.METAL1, x - hw, 0, x + hw, yc + T.CONT // 2 + rule("M1_c1"), net="VSS")
