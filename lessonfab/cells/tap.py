"""The tap cell (the only cell with ties) and the fill cells."""
from .. import template as T
from ..draw.canvas import Canvas
from ..draw.row import frame, power_pins
from ..draw.ties import substrate_tie, well_tie

SIZES = {"fill1": {"sites": 1}, "fill2": {"sites": 2}}


def tap():
    c = Canvas("tap")
    frame(c, T.TAP_SITES)
    centre = c.width // 2  # the middle site's centre: ties of abutted taps stay apart
    well_tie(c, centre)
    substrate_tie(c, centre)
    power_pins(c)
    return c


def fill(name: str):
    c = Canvas(name)
    frame(c, SIZES[name]["sites"])
    power_pins(c)
    return c


def fill1():
    return fill("fill1")


def fill2():
    return fill("fill2")
