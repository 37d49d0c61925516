"""Transistor stacks with shared diffusion, and their Metal1 routing on the template.

A cell is a row of islands (separate Activ). An island is a sequence
Diff, Gate, Diff, Gate, ..., Diff: each Diff is a contacted diffusion column with a
net on its NMOS side and on its PMOS side (None: no contact), each Gate a poly
column crossing both bands. Diffusion columns sit DIFF_PITCH apart, islands too
(that leaves exactly Act.b between islands).

Routing is fixed by the template: supply columns strap to their rail; a signal
column straps across its band and, when the net has anything else, into the
gate-track band; gates of one net share a poly bar in that band with one
contact; nets meet on the gate track. A net that cannot be routed this way is a
LayoutError naming it: re-order the cell's columns.
"""
from dataclasses import dataclass, field

from .. import layers as L
from .. import template as T
from ..rules import rule
from .canvas import Canvas, Rect
from .row import frame, pin, power_pins, site_centres

SUPPLY = {"VSS": "n", "VDD": "p"}


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Diff:
    n: str | None
    p: str | None


@dataclass(frozen=True)
class Gate:
    net: str


@dataclass
class Island:
    wn: int
    wp: int
    columns: list = field(default_factory=list)


def _contacts(lo: int, hi: int, from_top: bool, signal: bool):
    """Contact y-ranges in an Activ span [lo, hi], packed from the rail side. A
    signal column's strap (contact plus M1.c1 end cap) keeps M1.b from the rail."""
    keep = T.RAIL_W // 2 + rule("M1_b") + rule("M1_c1") if signal else 0
    start = max(lo + rule("Cnt_c"), keep)
    stop = min(hi - rule("Cnt_c"), T.HEIGHT - keep)
    n = (stop - start - T.CONT) // T.CONT_PITCH + 1
    if n < 1:
        raise LayoutError(f"Activ {hi - lo} nm too narrow for a contact")
    if from_top:
        ys = [stop - T.CONT - k * T.CONT_PITCH for k in range(n)]
    else:
        ys = [start + k * T.CONT_PITCH for k in range(n)]
    return sorted((y, y + T.CONT) for y in ys)


def build(name: str, islands: list, pins: list, min_sites: int = 1) -> Canvas:
    """Draw a cell from its islands; pins are the signal nets that get a pin."""
    c = Canvas(name)
    x = T.COL0_X
    diffs, gates, activ_right = [], [], 0
    for isl in islands:
        if not (2 * T.TIE_HALF <= isl.wn <= T.N_ACTIV_TOP - T.N_ACTIV_BOT):
            raise LayoutError(f"{name}: NMOS width {isl.wn} nm outside the band")
        if not (2 * T.TIE_HALF <= isl.wp <= T.P_ACTIV_TOP - T.P_ACTIV_BOT):
            raise LayoutError(f"{name}: PMOS width {isl.wp} nm outside the band")
        x0 = x
        for i, col in enumerate(isl.columns):
            if isinstance(col, Diff) != (i % 2 == 0):
                raise LayoutError(f"{name}: an island must alternate Diff and Gate")
            cx = x0 + i * (T.DIFF_PITCH // 2)
            if isinstance(col, Diff):
                diffs.append((cx, col, isl))
                x_last = cx
            else:
                gates.append((cx, col.net))
        half_act = T.CONT // 2 + rule("Cnt_c")
        ax0, ax1 = x0 - half_act, x_last + half_act
        c.rect(L.ACTIV, ax0, T.N_ACTIV_BOT, ax1, T.N_ACTIV_BOT + isl.wn)
        c.rect(L.ACTIV, ax0, T.P_ACTIV_TOP - isl.wp, ax1, T.P_ACTIV_TOP)
        activ_right = ax1
        x = x_last + T.DIFF_PITCH
    sites = max(min_sites, -(-(activ_right + T.ACT_EDGE) // T.SITE))
    frame(c, sites)

    # nets and what they touch
    gate_nets = {n for _, n in gates}
    uses = {}
    for gx, col, _ in diffs:
        for side in "np":
            net = getattr(col, side)
            if net and net not in SUPPLY:
                uses.setdefault(net, []).append(side)
    for n in gate_nets:
        uses.setdefault(n, []).append("g")

    # gate poly columns
    hg = T.GATE_L // 2
    for gx, net in gates:
        c.rect(L.GATPOLY, gx - hg, T.POLY_BOT, gx + hg, T.POLY_TOP, net=net)

    # diffusion contacts and straps
    gy = T.track_y(T.TRACK_GATE)
    band = (gy - T.PAD_H // 2, gy + T.PAD_H // 2)
    hw = T.WIRE_W // 2
    for dx, col, isl in diffs:
        spans = {}
        for side in "np":
            net = getattr(col, side)
            if net is None:
                continue
            if side == "n":
                cs = _contacts(T.N_ACTIV_BOT, T.N_ACTIV_BOT + isl.wn, False, net not in SUPPLY)
            else:
                cs = _contacts(T.P_ACTIV_TOP - isl.wp, T.P_ACTIV_TOP, True, net not in SUPPLY)
            for y0, y1 in cs:
                c.rect(L.CONT, dx - T.CONT // 2, y0, dx + T.CONT // 2, y1)
            lo, hi = cs[0][0] - rule("M1_c1"), cs[-1][1] + rule("M1_c1")
            if net == "VSS" and side == "n":
                lo = 0
            elif net == "VDD" and side == "p":
                hi = T.HEIGHT
            elif net in SUPPLY:
                raise LayoutError(f"{name}: {net} on the wrong band")
            elif len(uses[net]) > 1 or net == col.n == col.p:
                lo, hi = (lo, max(hi, band[1])) if side == "n" else (min(lo, band[0]), hi)
            spans[side] = (net, lo, hi)
        if "n" in spans and "p" in spans and spans["n"][0] == spans["p"][0]:
            net = spans["n"][0]
            c.rect(L.METAL1, dx - hw, spans["n"][1], dx + hw, spans["p"][2], net=net)
        else:
            for net, lo, hi in spans.values():
                c.rect(L.METAL1, dx - hw, lo, dx + hw, hi, net=net)

    # one poly bar and one contact per gate net, in the gate-track band
    hp = T.POLY_PAD // 2
    for net in sorted(gate_nets):
        xs = [gx for gx, n in gates if n == net]
        placed = False
        # prefer a contact clear of every diffusion column: straps there may need
        # the space above and below the gate track for their pins
        def order(s, xs=xs):
            on_column = any(abs(s - dx) < (T.PAD_W + T.WIRE_W) // 2 for dx, _, _ in diffs)
            return (on_column, abs(s - sum(xs) / len(xs)))
        for sx in sorted(site_centres(c), key=order):
            px0, px1 = min(min(xs) - hg, sx - hp), max(max(xs) + hg, sx + hp)
            if px0 < T.POLY_EDGE or px1 > c.width - T.POLY_EDGE:
                continue
            bar = Rect(px0, gy - hp, px1, gy + hp)
            if any(bar.gap(Rect(gx - hg, T.POLY_BOT, gx + hg, T.POLY_TOP)) < rule("Gat_b")
                   for gx, n in gates if n != net):
                continue
            # the pad may slide along the track to keep off the cell sides while it
            # still encloses the contact by M1.c1
            slack = T.PAD_W // 2 - T.CONT // 2 - rule("M1_c1")
            px = min(max(sx - T.PAD_W // 2, T.M1_EDGE), sx - T.PAD_W // 2 + slack)
            px = max(min(px + T.PAD_W, c.width - T.M1_EDGE), sx + T.PAD_W // 2 - slack) - T.PAD_W
            pad = Rect(px, gy - T.PAD_H // 2, px + T.PAD_W, gy + T.PAD_H // 2)
            if not c.m1_clear(pad, net) or not _inside(c, pad):
                continue
            reach = [r for r in c.on(L.METAL1, net) if r.y0 <= band[0] and r.y1 >= band[1]]
            if reach:  # the net's straps must be able to join the pad along the track
                jx0, jx1 = min([pad.x0] + [r.x0 for r in reach]), max([pad.x1] + [r.x1 for r in reach])
                if not c.m1_clear(Rect(jx0, band[0], jx1, band[1]), net):
                    continue
            c.rect(L.GATPOLY, bar.x0, bar.y0, bar.x1, bar.y1, net=net)
            c.rect(L.CONT, sx - T.CONT // 2, gy - T.CONT // 2, sx + T.CONT // 2, gy + T.CONT // 2)
            c.rect(L.METAL1, pad.x0, pad.y0, pad.x1, pad.y1, net=net)
            placed = True
            break
        if not placed:
            raise LayoutError(f"{name}: no place for the gate contact of {net}")

    # nets meet on the gate track
    for net, u in uses.items():
        if len(u) < 2:
            continue
        rs = [r for r in c.on(L.METAL1, net) if r.y0 <= band[0] and r.y1 >= band[1]]
        x0, x1 = min(r.x0 for r in rs), max(r.x1 for r in rs)
        if x1 > x0:
            bar = Rect(x0, band[0], x1, band[1])
            if not c.m1_clear(bar, net):
                raise LayoutError(f"{name}: net {net} cannot reach along the gate track")
            c.rect(L.METAL1, bar.x0, bar.y0, bar.x1, bar.y1, net=net)

    access = {net: _access(c, net) for net in pins}
    for net in pins:    # after every first landing: a second one may not take another pin's place
        _second_access(c, net, access[net])
    for net in pins:
        pin(c, net, access[net])
    power_pins(c)
    return c


def _inside(c: Canvas, r: Rect) -> bool:
    return r.x0 >= T.M1_EDGE and r.x1 <= c.width - T.M1_EDGE


def _access(c: Canvas, net: str) -> Rect:
    """A Via1 landing (site centre x, track y) on the net's Metal1, clear of others."""
    own = c.on(L.METAL1, net)
    for ti in (T.TRACK_GATE, T.TRACK_N, T.TRACK_P) + tuple(range(1, T.TRACKS)):
        ty = T.track_y(ti)
        for sx in site_centres(c):
            for ax, ay in ((T.ACCESS_W, T.ACCESS_L), (T.ACCESS_L, T.ACCESS_W)):
                r = Rect(sx - ax // 2, ty - ay // 2, sx + ax // 2, ty + ay // 2)
                if not _inside(c, r) or not c.m1_clear(r, net):
                    continue
                if any(o.x0 < r.x1 and r.x0 < o.x1 and o.y0 < r.y1 and r.y0 < o.y1 for o in own):
                    c.rect(L.METAL1, r.x0, r.y0, r.x1, r.y1, net=net)
                    return r
    raise LayoutError(f"{c.name}: no pin access for {net}")


def _second_access(c: Canvas, net: str, r: Rect) -> Rect | None:
    """A second Via1 access point: the landing r runs on by one grid step, along its track
    (one Metal2 pitch) or across to the next track, as one strip ACCESS_W wide, where the
    strip stays inside the cell, keeps M1.b from every other net and leaves no notch narrower
    than M1.b in the net's own Metal1. None where no step fits."""
    sx, ty = (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2
    hw, hl = T.ACCESS_W // 2, T.ACCESS_L // 2
    steps = [Rect(min(sx, sx + d) - hl, ty - hw, max(sx, sx + d) + hl, ty + hw) for d in (T.M2_PITCH, -T.M2_PITCH)]
    steps += [Rect(sx - hw, min(ty, ty + d) - hl, sx + hw, max(ty, ty + d) + hl) for d in (T.TRACK, -T.TRACK)]
    for s in steps:
        if not _inside(c, s) or not c.m1_clear(s, net):
            continue
        if not c.no_notch([s], net):
            continue
        c.rect(L.METAL1, s.x0, s.y0, s.x1, s.y1, net=net)
        return s
    return None
