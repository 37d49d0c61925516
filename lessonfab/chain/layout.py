"""The GDS of a configuration-chain block: the library's cells placed by plan.py and
wired on Metal2 (vertical) and Metal3 (horizontal).

Every routed pin gets a Via1 on its access point (the Via1 landing each cell draws at
its label) and a Metal2 stub up or down to its net's Metal3 track in that row; the
Metal3 tracks lie between the Metal1 tracks (TRACK / 2 off them), so a Via2 never sits
on a Via1. Tracks per row: CLK, the chain (two tracks: a chain net and the next one
overlap in the rows that run right to left), WE. Across rows: CLK and WE on Metal2
spines over the first inner tap column, the chain on a Metal2 turn over the end tap
where it changes row, VDD and VSS on Metal2 straps over the first tap column with a
Via1 on every rail of their net. Taps hold no Metal2 of their own, and no cell pin
shares an x with another pin of a routed net, so these never meet.
Labels: block ports on Metal3 (DIN, CLK, WE, S1..S<n>) and Metal2 (Q<i>, QN<i> on short
stubs over the latch pins, VDD, VSS).
"""
from pathlib import Path

import gdstk

from .. import layers as L
from .. import template as T
from ..cells import REGISTRY
from ..draw.canvas import Canvas
from ..rules import rule
from .plan import Chain

VIA = rule("Vn_a")                                         # Via1 and Via2 are both this square
M2_W = max(rule("Mn_a"), VIA + 2 * rule("Mn_c"))           # a wire encloses its via across
LAND = VIA + 2 * rule("Vn_c1")                             # and by the endcap along
MIN_LEN = T.up(rule("Mn_d") / M2_W)                        # Metal2/Metal3 area
M3_OFF = T.TRACK // 2                                      # Metal3 tracks between Metal1 tracks
TRACKS = {"CLK": 1, "A": 3, "B": 4, "WE": 6}               # Metal3 track index in each row


def track_y(r: int, name: str) -> int:
    return r * T.HEIGHT + M3_OFF + TRACKS[name] * T.TRACK


class Wiring:
    def __init__(self, name: str):
        self.c = Canvas(name)
        self.texts = []       # (layer, text, x, y)

    def via1(self, x, y):
        self.c.rect(L.VIA1, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def via2(self, x, y):
        self.c.rect(L.VIA2, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.c.rect(L.METAL3, x - LAND // 2, y - M2_W // 2, x + LAND // 2, y + M2_W // 2)
        self.c.rect(L.METAL2, x - M2_W // 2, y - LAND // 2, x + M2_W // 2, y + LAND // 2)

    def m2(self, x, y0, y1):
        lo, hi = min(y0, y1) - LAND // 2, max(y0, y1) + LAND // 2
        grow = max(0, MIN_LEN - (hi - lo))
        self.c.rect(L.METAL2, x - M2_W // 2, lo - T.up(grow / 2), x + M2_W // 2, hi + T.up(grow / 2))

    def m3(self, y, x0, x1):
        lo, hi = min(x0, x1) - LAND // 2, max(x0, x1) + LAND // 2
        grow = max(0, MIN_LEN - (hi - lo))
        self.c.rect(L.METAL3, lo - T.up(grow / 2), y - M2_W // 2, hi + T.up(grow / 2), y + M2_W // 2)

    def stub(self, x, y_pin, y_track):
        """A pin at (x, y_pin) down or up to a Metal3 track."""
        self.via1(x, y_pin)
        self.m2(x, y_pin, y_track)
        self.via2(x, y_track)

    def text(self, layer, s, x, y):
        self.texts.append((layer, s, x, y))


def _route(ch: Chain, w: Wiring) -> None:
    taps = ch.taps()
    x_clk, x_we = taps[1] + T.M2_OFFSET, taps[1] + T.M2_OFFSET + 2 * T.SITE
    x_vdd, x_vss = taps[0] + T.M2_OFFSET, taps[0] + T.M2_OFFSET + T.SITE
    turn = {0: taps[-1] + T.M2_OFFSET, 1: taps[0] + T.M2_OFFSET + 2 * T.SITE}   # leaving an even / odd row
    segs = {}        # (net, row, track) -> x list
    ff_clk, ff_d, ff_q = REGISTRY[ch.ff].seq
    we, ld, lq = REGISTRY[ch.latch].seq
    lqn = next(o for o, _ in REGISTRY[ch.latch].outputs if o != lq)

    def on(net, r, track, x):
        segs.setdefault((net, r, track), []).append(x)

    for i in range(ch.bits):
        r = i // ch.per_row
        par = "A" if i % 2 == 0 else "B"           # the track of net S<i+1>
        for which, pin, net, track in (("ff", ff_clk, "CLK", "CLK"), ("latch", we, "WE", "WE"),
                                       ("ff", ff_q, f"S{i + 1}", par), ("latch", ld, f"S{i + 1}", par)):
            x, y = ch.pin_at(i, which, pin)
            yt = track_y(r, track)
            w.stub(x, y, yt)
            on(net, r, track, x)
        # D of this flip-flop: from DIN (bit 0) or from the previous bit's net
        x, y = ch.pin_at(i, "ff", ff_d)
        if i == 0:
            yt = track_y(r, "A")
            w.stub(x, y, yt)
            on("DIN", r, "A", x)
            on("DIN", r, "A", x - MIN_LEN)
        else:
            prev = "A" if (i - 1) % 2 == 0 else "B"
            rp = (i - 1) // ch.per_row
            w.stub(x, y, track_y(r, prev))
            on(f"S{i}", r, prev, x)
            if rp != r:                               # the chain changes row here
                xt = turn[rp % 2]
                on(f"S{i}", rp, prev, xt)
                on(f"S{i}", r, prev, xt)
                w.m2(xt, track_y(rp, prev), track_y(r, prev))
                w.via2(xt, track_y(rp, prev))
                w.via2(xt, track_y(r, prev))
        # the latch outputs: a Metal2 stub each, labelled
        for pin, net in ((lq, f"Q{i}"), (lqn, f"QN{i}")):
            x, y = ch.pin_at(i, "latch", pin)
            w.via1(x, y)
            w.m2(x, y, y)
            w.text(L.METAL2_TEXT, net, x, y)
    for r in range(ch.rows):
        for net, track, xs in (("CLK", "CLK", x_clk), ("WE", "WE", x_we)):
            on(net, r, track, xs)
            w.via2(xs, track_y(r, track))
    for xs, net in ((x_clk, "CLK"), (x_we, "WE")):
        w.m2(xs, track_y(0, net), track_y(ch.rows - 1, net))
    labelled = set()
    for (net, r, track), xs in sorted(segs.items()):
        y = track_y(r, track)
        w.m3(y, min(xs), max(xs))
        if net not in labelled:
            labelled.add(net)
            w.text(L.METAL3_TEXT, net, xs[0], y)
    # supplies: straps over the first tap column, a Via1 on every rail of the net
    for net, xs in (("VSS", x_vss), ("VDD", x_vdd)):
        w.m2(xs, 0, ch.height)
        for m in range(ch.rows + 1):
            if (m % 2 == 0) == (net == "VSS"):
                w.via1(xs, m * T.HEIGHT)
        w.text(L.METAL2_TEXT, net, xs, T.HEIGHT // 2)


def block(ch: Chain):
    """(top gdstk cell, every cell) of the block."""
    w = Wiring(ch.name)
    _route(ch, w)
    top = w.c.to_gdstk()
    for layer, s, x, y in w.texts:
        top.add(gdstk.Label(s, (x / 1000, y / 1000), layer=layer.layer, texttype=layer.datatype))
    made = {n: REGISTRY[n].make().to_gdstk() for n in (ch.ff, ch.latch, "tap")}
    for _, cell, x, r in ch.instances():
        y = (r + 1) * T.HEIGHT if ch.flipped(r) else r * T.HEIGHT
        top.add(gdstk.Reference(made[cell], (x / 1000, y / 1000), x_reflection=ch.flipped(r)))
    return top, [top, *made.values()]


PIN_OF = {L.METAL2_TEXT.layer: 2, L.METAL3_TEXT.layer: 2}   # pin datatype of a text layer


def for_extraction(top) -> gdstk.Cell:
    """The block flattened for Magic: the cells' own pin labels dropped (every latch has a
    'Q'; Magic would join them by name) and the block's labels made ports (text and a
    small shape on the pin datatype, as Magic's GDS input reads ports)."""
    flat = top.copy(top.name).flatten()
    labels = [lb for lb in flat.labels if (lb.layer, lb.texttype) != (L.METAL1_TEXT.layer, L.METAL1_TEXT.datatype)]
    flat.remove(*flat.labels)
    h = VIA / 2000
    for lb in labels:
        dt = PIN_OF[lb.layer]
        (x, y) = lb.origin
        flat.add(gdstk.Label(lb.text, (x, y), layer=lb.layer, texttype=dt))
        flat.add(gdstk.rectangle((x - h, y - h), (x + h, y + h), layer=lb.layer, datatype=dt))
    return flat


def write(ch: Chain, path: Path, flat: bool = False) -> Path:
    """The block's GDS (flat: the copy for extraction, for_extraction())."""
    top, cells = block(ch)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    if flat:
        lib.add(for_extraction(top))
    else:
        for c in cells:
            lib.add(c)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path
