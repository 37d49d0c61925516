"""Grid-routed cells: islands of shared-diffusion stacks, routed on Metal1 (and
through gate poly) by draw/route.py.

Columns as in draw/stack.py (Island of Diff, Gate, Diff, ...), plus Split: a gate
column whose NMOS and PMOS halves are separate poly on their own nets, or with no
device at all on one band (None). The Activ of each band runs over the columns
whose gates have a device on that band, so an NMOS-only or PMOS-only gate breaks
the other band's Activ (the break is one diffusion pitch: Act.b by DIFF_PITCH).
Diff(None, ...) is a diffusion without contact. Space between islands leaves one
more empty diffusion pitch; widen moves chosen columns WIDEN further apart.

Rails: a poly rail along the cell bottom joins every gate (full or NMOS half) of one
net, a rail along the top every gate (full or PMOS half) of another; such a net
needs Metal1 only from its driver to one contact on the rail (its driver's own
diffusion column may take it, on the track beside the rail). A split gate's half
may hang on the rail across the other band when that band has no device and no
Activ at its column or beside it (e.g. a lone PMOS pass gate on the bottom rail).
Gate pads of one net that land side by side share their poly: a contact closer than
Cnt.b to another is dropped, pads closer than Gat.b are filled to one block (or the
net is routed again from the next seed).

Placement (template rows grid_*, rails): NMOS Activ hangs from N_ACTIV_TOP; PMOS
Activ stands on GRID_P_ACTIV_BOT when it fits (gate contacts may then use TRACK_P),
else on P_ACTIV_TOP, and under a top rail it hangs from RAIL_P_ACTIV_HI. Diffusion
contacts sit on TRACK_NDIFF / TRACK_PDIFF (CONT_SLIDE off the track if the Activ
needs it) and on any other track of the column the net's Metal1 covers inside the
Activ. A gate's contact goes on any track whose poly pad keeps Gat.d from the
island's Activ, on the gate's own column or jogged onto a neighbouring diffusion
column; the router picks it.
"""
import copy
from dataclasses import dataclass

from .. import layers as L
from .. import template as T
from ..rules import rule
from .canvas import Canvas, Rect
from .route import Cand, Grid, Group, Net, Router, RouteError
from .row import frame, pin, power_pins
from .stack import SUPPLY, Diff, Gate, Island, LayoutError


@dataclass(frozen=True)
class Split:
    n: str | None
    p: str | None


@dataclass(frozen=True)
class Space:
    """Between islands: one more empty diffusion pitch."""


@dataclass(frozen=True)
class Wide:
    """Between two columns (or before an island's first column): the step there is
    WIDEN longer, so a gate contact and a wire on the neighbouring column fit side by
    side, or a wire passes down beside a supply strap."""


def _xs(widen):
    """x of half-column i: HALF_PITCH steps, WIDEN more after each index in widen."""
    def x(i: int) -> int:
        return T.COL0_X + i * T.HALF_PITCH + T.WIDEN * sum(1 for w in widen if w < i)
    return x


def _bands(isl: Island, under_top: bool = False):
    n = (T.N_ACTIV_TOP - isl.wn, T.N_ACTIV_TOP)
    if under_top:
        p = (T.RAIL_P_ACTIV_HI - isl.wp, T.RAIL_P_ACTIV_HI)
    else:
        lo = T.GRID_P_ACTIV_BOT if T.GRID_P_ACTIV_BOT + isl.wp <= T.P_ACTIV_TOP else T.P_ACTIV_TOP - isl.wp
        p = (lo, lo + isl.wp)
    if n[0] < T.N_ACTIV_BOT or p[0] < T.P_ACTIV_BOT or min(isl.wn, isl.wp) < 2 * T.TIE_HALF:
        raise LayoutError(f"device widths {isl.wn}/{isl.wp} nm outside the bands")
    return {"n": n, "p": p}


def _pad_fits(t: int, bands) -> bool:
    y = T.track_y(t)
    lo, hi = y - T.POLY_PAD // 2, y + T.POLY_PAD // 2
    if lo < T.POLY_EDGE or hi > T.HEIGHT - T.POLY_EDGE:
        return False
    return all(hi + rule("Gat_d") <= a or lo - rule("Gat_d") >= b for a, b in bands.values())


def _cont_y(t: int, band):
    """Centre of a diffusion contact for the node on track t, or None: on the track,
    or up to CONT_SLIDE off it to keep Cnt.c inside the Activ."""
    y = T.track_y(t)
    lo, hi = band[0] + rule("Cnt_c") + T.CONT // 2, band[1] - rule("Cnt_c") - T.CONT // 2
    c = min(max(y, lo), hi)
    return c if lo <= hi and abs(c - y) <= T.CONT_SLIDE else None


def _extent(bands, band):
    """y-range of a gate's poly over its Activ (band None: a full gate), end caps included."""
    lo, hi = (bands["n"][0], bands["p"][1]) if band is None else bands[band]
    return lo - rule("Gat_c"), hi + rule("Gat_c")


def _covered(ext) -> set:
    """Tracks on which a pad jogged beside this poly would come closer than Gat.b to it."""
    reach = T.POLY_PAD // 2 + rule("Gat_b")
    return {t for t in range(1, T.TRACKS) if ext[0] < T.track_y(t) + reach and T.track_y(t) - reach < ext[1]}


def _zones(i: int, t: int) -> tuple:
    """Split-gate zones at column i that a pad on track t claims: the gap between
    the gate track and TRACK_MID ("lo") and between TRACK_MID and TRACK_P ("hi"),
    so the two halves of a split gate keep Gat.b."""
    if t == T.TRACK_MID:
        return ((i, "lo"), (i, "hi"))
    if t == T.TRACK_GATE:
        return ((i, "lo"),)
    if t == T.TRACK_P:
        return ((i, "hi"),)
    return ()


def _halves(col):
    """(half, net, band) of a gate column's devices: "g" for a full gate."""
    if isinstance(col, Gate):
        return [("g", col.net, None)]
    return [(h, net, h) for h, net in (("n", col.n), ("p", col.p)) if net is not None]


def place(items: list):
    """Half-column index of every column: [(i, column, island)], and the indices i
    whose step to i + 1 is widened (Wide markers)."""
    cols, widen, i = [], set(), 0
    for it in items:
        if isinstance(it, Space):
            i += 2
            continue
        k = 0
        for col in it.columns:
            if isinstance(col, Wide):
                widen.add(i + k - 1)
                continue
            if isinstance(col, Diff) != (k % 2 == 0):
                raise LayoutError("an island must alternate Diff and Gate/Split")
            cols.append((i + k, col, it))
            k += 1
        i += k + 1
    return cols, widen


def activ_runs(cols):
    """Per island and band, the runs of diffusion columns joined by gates with a
    device on that band: [(island, band, first column, last column)]."""
    runs, by = [], {}
    for i, col, isl in cols:
        by.setdefault(id(isl), (isl, []))[1].append((i, col))
    for isl, cs in by.values():
        for band in "np":
            for i, col in cs:
                if isinstance(col, Diff):
                    continue
                if isinstance(col, Gate) or getattr(col, band) is not None:
                    if runs and runs[-1][0] is isl and runs[-1][1] == band and runs[-1][3] == i - 1:
                        runs[-1] = (isl, band, runs[-1][2], i + 1)
                    else:
                        runs.append((isl, band, i - 1, i + 1))
    return runs


class _Rails:
    """Where the rails run, which gates and pads they join, which islands lie under them."""

    def __init__(self, cols, x, bottom, top, active=frozenset()):
        self.x = x
        self.net = {"n": bottom, "p": top}
        self.y = {"n": (T.POLY_RAIL_LO, T.POLY_RAIL_HI), "p": (T.TOP_RAIL_LO, T.TOP_RAIL_HI)}
        self.track = {"n": T.TRACK_BELOW_N, "p": T.TRACK_ABOVE_P}
        self.gates = {}     # (column, half) -> side
        xs = {"n": [], "p": []}
        for i, col, _ in cols:
            if isinstance(col, Diff):
                for side in "np":
                    if self.net[side] is not None and getattr(col, side) == self.net[side]:
                        xs[side].append(x(i))
                continue
            for h, net, _ in _halves(col):
                for side in "np":
                    if net is not None and net == self.net[side] and (h in ("g", side) or self.across(i, col, side, active)):
                        self.gates[(i, h)] = side
                        xs[side].append(x(i))
        self.span = {s: (min(v), max(v)) if v else None for s, v in xs.items()}

    @staticmethod
    def across(i, col, side, active) -> bool:
        """May the other band's half of split gate i hang on this side's rail? Only
        with no device and no Activ on this side at i or beside it (its poly crosses
        the empty band)."""
        return (isinstance(col, Split) and getattr(col, side) is None
                and not any((j, side) in active for j in (i - 1, i, i + 1)))

    def under(self, side, x0, x1) -> bool:
        """Does [x0, x1] come within Gat.b of the rail on this side (horizontally)?"""
        sp = self.span[side]
        reach = T.POLY_PAD // 2 + rule("Gat_b")
        return sp is not None and x0 < sp[1] + reach and sp[0] - reach < x1

    def clear(self, x, t) -> bool:
        """A pad centred at x on track t (of a net off the rails) keeps Gat.b from both."""
        y = T.track_y(t)
        lo, hi = y - T.POLY_PAD // 2, y + T.POLY_PAD // 2
        for side in "np":
            r0, r1 = self.y[side]
            if lo < r1 + rule("Gat_b") and r0 - rule("Gat_b") < hi and self.under(side, x, x):
                return False
        return True


_MADE = {}
SEED_TRIES = 8


class PadClash(LayoutError):
    """Gate pads of different gates (of one net) closer than Gat.b, or their contacts closer than Cnt.b."""


def _join_pads(c, name, drawn, cuts):
    """Gate pads of one net (different gates) may land side by side: contacts closer
    than Cnt.b keep only the first (the pads overlap, so their poly is one); pads on
    neighbouring tracks closer than Gat.b are filled to one block when that block keeps
    Gat.b from other nets' poly and Gat.d from every Activ, else PadClash."""
    for k in range(len(cuts) - 1, -1, -1):
        node, net, r = cuts[k]
        if any(n2 == net and r.gap(r2) < rule("Cnt_b") for _, n2, r2 in cuts[:k]):
            c.shapes.remove((L.CONT, r, None))
            del cuts[k]
        elif any(r.gap(r2) < rule("Cnt_b") for _, _, r2 in cuts[:k]):
            raise PadClash(f"{name}: gate contacts closer than Cnt.b")
    activ = c.on(L.ACTIV)
    for k, (net, a) in enumerate(drawn):
        for n2, b in drawn[k + 1:]:
            if not 0 < a.gap(b) < rule("Gat_b"):
                continue
            box = Rect(min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))
            if (n2 != net or any(box.gap(o) < rule("Gat_b") for l, o, n in c.shapes if l == L.GATPOLY and n != net)
                    or any(box.gap(o) < rule("Gat_d") for o in activ)):
                raise PadClash(f"{name}: gate pads closer than Gat.b")
            c.rect(L.GATPOLY, box.x0, box.y0, box.x1, box.y1, net=net)


def build_grid(name: str, items: list, pins: list, widen=(), rails=(None, None),
               rounds: int = 200, seed: int = 0, bars=(), deep: bool = False) -> Canvas:
    """widen: half-column indices i after which the step to i + 1 is WIDEN longer.
    rails: (bottom net, top net), each joined by a poly rail (or None).
    bars: nets whose neighbouring full gates (only diffusion between them) are joined
    by a poly bar on the gate track, under other nets' Metal1 (a multi-finger stage).
    deep: a supply contact sits on the track beside its rail when its Activ reaches
    it, so a wire of another net may pass over the supply column on the diffusion track.
    Routing is deterministic (seed); a drawing once made is handed out as a copy."""
    key = repr((name, items, pins, sorted(widen), rails, rounds, seed, tuple(bars), deep))
    if key not in _MADE:
        for k in range(SEED_TRIES):   # a routing whose gate pads nearly meet: route again
            try:
                _MADE[key] = _build(name, items, pins, widen, rails, rounds, seed + k, bars, deep)
                break
            except PadClash as e:
                err = e
        else:
            raise err
    return copy.deepcopy(_MADE[key])


def _pad_rect(x, cd) -> Rect:
    """The poly of a gate-contact candidate: its pad, and the jog back to its gate column."""
    (j, t), i = cd.node, cd.info[0]
    y, hp, hg = T.track_y(t), T.POLY_PAD // 2, T.GATE_L // 2
    return Rect(min(x(j) - hp, x(i) - hg), y - hp, max(x(j) + hp, x(i) + hg), y + hp)


PAD_STRIP = rule("Gat_b") // 3   # the x resolution of pad zones (a third of Gat.b)


def _pad_zones(x, cd) -> tuple:
    """Zones a pad claims: its poly widened by half Gat.b on each side, in PAD_STRIP
    steps, in the gaps below and above its track (so pads of two nets on one track or
    on neighbouring tracks never come closer than Gat.b; conservative by a strip)."""
    r = _pad_rect(x, cd)
    half = rule("Gat_b") // 2
    t = cd.node[1]
    return tuple(("pad", row, k) for row in (t - 1, t)
                 for k in range((r.x0 - half) // PAD_STRIP, (r.x1 + half - 1) // PAD_STRIP + 1))


def bar_runs(cols, bars) -> list:
    """Runs of full gates of one bar net that follow each other in an island with only
    diffusion between them: [(net, first gate column, last gate column)], two gates or more."""
    runs, prev = [], None
    for i, col, isl in cols:
        if isinstance(col, Diff):
            continue
        net = col.net if isinstance(col, Gate) and col.net in bars else None
        if net and prev and prev[0] == net and prev[1] is isl and runs and runs[-1][2] == prev[2]:
            runs[-1] = (net, runs[-1][1], i)
        elif net:
            runs.append((net, i, i))
        prev = (net, isl, i) if net else None
    return [r for r in runs if r[2] > r[1]]


def _build(name, items, pins, widen, rails, rounds, seed, bars=(), deep=False) -> Canvas:
    c = Canvas(name)
    cols, marked = place(items)
    _x = _xs(set(widen) | marked)
    last = max(i for i, _, _ in cols)
    right = _x(last) + T.CONT // 2 + rule("Cnt_c")
    frame(c, -(-(right + T.ACT_EDGE) // T.SITE))
    grid = Grid(last + 2, _x, c.width)
    runs = activ_runs(cols)
    active = {(i, band) for _, band, a, b in runs for i in range(a, b + 1)}
    rl = _Rails(cols, _x, *rails, active)
    half_act = T.CONT // 2 + rule("Cnt_c")

    # island bands: under the top rail the PMOS hangs from RAIL_P_ACTIV_HI
    band_of = {}
    for isl in {id(il): il for _, _, il in cols}.values():
        xs = [_x(i) for i, _, il in cols if il is isl]
        x0, x1 = min(xs) - half_act, max(xs) + half_act
        b = _bands(isl, rl.under("p", x0, x1))
        if rl.under("n", x0, x1) and b["n"][0] < T.RAIL_N_ACTIV_LO:
            raise LayoutError(f"{name}: NMOS Activ {isl.wn} nm too wide under the {rails[0]} rail")
        band_of[id(isl)] = b

    # nets and their groups
    nets, fixed = {}, {}

    def group(net, g):
        if net not in nets:
            nets[net] = Net(net, [], {"VSS": T.TRACK_VSS, "VDD": T.TRACK_VDD}.get(net))
        nets[net].groups.append(g)

    gates = {i: (col, band_of[id(isl)]) for i, col, isl in cols if not isinstance(col, Diff)}

    def extent(i, half, bands, band):
        lo, hi = _extent(bands, band)
        side = rl.gates.get((i, half))
        if side == "n":
            lo = T.POLY_RAIL_LO
        if side == "p" or (half == "g" and rl.gates.get((i, "p")) == "p"):
            hi = T.TOP_RAIL_HI
        return lo, hi

    static = {i: set().union(*(_covered(extent(i, h, b, band)) for h, _, band in _halves(col)))
              for i, (col, b) in gates.items()}
    rail_cands = {"n": [], "p": []}
    hp = T.POLY_PAD // 2
    bar_of = {}                # gate column -> its bar (net, first, last)
    bar_rects = []             # (net, Rect) of each bar
    for run in bar_runs(cols, bars):
        net, a, b = run
        for i in range(a, b + 1, 2):
            bar_of[i] = run
        y = T.track_y(T.TRACK_GATE)
        # the bar alone (a pad past its end is checked against other nets' pads when drawn)
        bar_rects.append((net, Rect(_x(a) - T.GATE_L // 2, y - hp, _x(b) + T.GATE_L // 2, y + hp)))
    for i, col, isl in cols:
        bands = band_of[id(isl)]
        if i in bar_of:
            continue
        if isinstance(col, Diff):
            for side, net, t in (("n", col.n, T.TRACK_NDIFF), ("p", col.p, T.TRACK_PDIFF)):
                if net is None:
                    continue
                if net in SUPPLY and SUPPLY[net] != side:
                    raise LayoutError(f"{name}: {net} on the wrong band")
                if (i, side) not in active:
                    raise LayoutError(f"{name}: contact on column {i} without a device beside it")
                beside = {"VSS": T.TRACK_BELOW_N, "VDD": T.TRACK_ABOVE_P}.get(net)
                if deep and beside is not None and _cont_y(beside, bands[side]) is not None:
                    t = beside
                if _cont_y(t, bands[side]) is None:
                    raise LayoutError(f"{name}: no contact on track {t} in the {side} Activ")
                fixed[(i, t)] = net
                group(net, Group("fixed", (Cand((i, t)),), (i, side)))
                # a rail net's own diffusion may take a pad beside its rail
                rt = rl.track[side]
                if net == rl.net[side] and _pad_fits(rt, bands) and all(
                        abs(_x(g) - _x(i)) - T.POLY_PAD // 2 - T.GATE_L // 2 >= rule("Gat_b")
                        for g in (i - 1, i + 1) if g in gates):
                    rail_cands[side].append(Cand((i, rt), (), (i, i, "rail-" + side)))
            continue
        fits = [t for t in grid.tracks if _pad_fits(t, bands)]
        for half, net, band in _halves(col):
            ts = (fits if half == "g" else
                  [t for t in fits if t <= T.TRACK_MID or (t <= T.TRACK_P and col.p is None)] if half == "n" else
                  [t for t in fits if t >= T.TRACK_MID or (t >= T.TRACK_GATE and col.n is None)])
            side = rl.gates.get((i, half)) or (half == "g" and rl.gates.get((i, "p")))
            cands = []
            for t in ts:
                y = T.track_y(t)
                lo, hi = extent(i, half, bands, band)
                own = _covered((min(lo, y - T.POLY_PAD // 2), max(hi, y + T.POLY_PAD // 2))) - static[i]
                own = tuple(("jog", i, u) for u in sorted(own))
                if half != "g":
                    own += _zones(i, t)
                on_rail_track = side and t == rl.track[side]
                if not on_rail_track and not rl.clear(_x(i), t):
                    continue
                cands.append(Cand((i, t), own, (i, i, half)))
                if on_rail_track:
                    continue
                for d in (i - 1, i + 1):   # the pad jogged onto a neighbouring diffusion column
                    far = 2 * d - i
                    if not rl.clear(_x(d), t):
                        continue
                    if far not in gates:
                        cands.append(Cand((d, t), own, (i, d, half)))
                    elif t not in static[far]:
                        cands.append(Cand((d, t), own + (("jog", far, t),), (i, d, half)))
                    elif isinstance(gates[far][0], Gate) and half == "g" and gates[far][0].net == net:
                        cands.append(Cand((d, t), own, (i, far, half)))   # one bar joins both gates
            cands = tuple(cd for cd in cands if cd.node in grid.nodes
                          and all(_pad_rect(_x, cd).gap(r) >= rule("Gat_b") for n2, r in bar_rects if n2 != net))
            if side:
                rail_cands[side] += cands
                continue
            if not cands:
                raise LayoutError(f"{name}: no gate contact track for {net}")
            group(net, Group("gate", cands, (i, half), linked=half == "g"))
    for side in "np":
        if rl.span[side] is not None:
            cs = tuple(cd for cd in rail_cands[side] if cd.node in grid.nodes)
            group(rl.net[side], Group("gate", cs, ("rail", side), linked=True))
    for net, a, b in bar_runs(cols, bars):
        if not _pad_fits(T.TRACK_GATE, gates[a][1]):
            raise LayoutError(f"{name}: the {net} bar does not fit on the gate track")
        # a pad on the bar, or just past its end on a diffusion column clear of other gates
        others = [Rect(_x(i) - T.GATE_L // 2, T.POLY_BOT, _x(i) + T.GATE_L // 2, T.POLY_TOP)
                  for i, (col, _) in gates.items() if all(h[1] != net for h in _halves(col))]
        cs = tuple(Cand((j, T.TRACK_GATE), (), (j, j, "bar:" + net)) for j in range(a - 1, b + 2)
                   if (j, T.TRACK_GATE) in grid.nodes
                   and T.POLY_EDGE <= _x(j) - hp and _x(j) + hp <= c.width - T.POLY_EDGE
                   and all(_pad_rect(_x, Cand((j, T.TRACK_GATE), (), (j,))).gap(o) >= rule("Gat_b")
                           for o in others + [r for n2, r in bar_rects if n2 != net]))
        group(net, Group("gate", cs, ("bar", a), linked=True))
    if bars:   # pads of two nets (a bar's among them) keep Gat.b: each claims the strip it needs
        for n in nets.values():
            for g in n.groups:
                if g.kind == "gate":
                    g.cands = tuple(Cand(cd.node, cd.zones + _pad_zones(_x, cd), cd.info) for cd in g.cands)
    pin_tracks = tuple(t for t in grid.tracks
                       if T.track_y(t) - T.ACCESS_W // 2 - T.RAIL_W // 2 >= rule("M1_b")
                       and T.HEIGHT - T.RAIL_W // 2 - T.track_y(t) - T.ACCESS_W // 2 >= rule("M1_b"))
    for p in pins:
        group(p, Group("pin", pin_tracks, p))

    router = Router(grid, list(nets.values()), fixed)
    try:
        owner = router.route(rounds=rounds, seed=seed)
    except RouteError as e:
        err = LayoutError(f"{name}: {e}")
        err.bad = getattr(e, "bad", [])
        raise err from e
    c.route_rounds = router.rounds

    # front end
    for isl, band, a, b in runs:
        y0, y1 = band_of[id(isl)][band]
        c.rect(L.ACTIV, _x(a) - half_act, y0, _x(b) + half_act, y1)
    pads = {}
    for n in router.nets:
        for cs in n.pads.values():
            for cd in cs:
                pads.setdefault((cd.info[0], cd.info[2]), set()).add(cd)
    hg, hp = T.GATE_L // 2, T.POLY_PAD // 2

    def pad_at(j, t, net):
        y = T.track_y(t)
        cuts.append(((j, t), net, c.rect(L.CONT, _x(j) - T.CONT // 2, y - T.CONT // 2,
                                         _x(j) + T.CONT // 2, y + T.CONT // 2)))
        return y

    drawn, cuts = [], []    # gate pads and their contacts: one net's must not nearly meet either
    for i, col, isl in cols:
        if isinstance(col, Diff):
            for side in "np":
                for pad in pads.get((i, "rail-" + side), ()):
                    (j, t) = pad.node
                    y = pad_at(j, t, rl.net[side])
                    r0, r1 = rl.y[side]
                    c.rect(L.GATPOLY, _x(j) - hp, min(y - hp, r0), _x(j) + hp, max(y + hp, r1), net=rl.net[side])
            continue
        bands = band_of[id(isl)]
        spans = []
        for half, net, band in _halves(col):
            y0, y1 = extent(i, half, bands, band)
            for pad in sorted(pads.get((i, half), ()), key=lambda p: p.node):
                (j, t), reach = pad.node, pad.info[1]
                y = pad_at(j, t, net)
                y0, y1 = min(y0, y - hp), max(y1, y + hp)
                xs = (_x(i) - hg, _x(i) + hg, _x(j) - hp, _x(j) + hp, _x(reach) - hg, _x(reach) + hg)
                drawn.append((net, c.rect(L.GATPOLY, min(xs), y - hp, max(xs), y + hp, net=net)))
            spans.append((y0, y1))
            c.rect(L.GATPOLY, _x(i) - hg, y0, _x(i) + hg, y1, net=net)
        if len(spans) == 2 and spans[1][0] - spans[0][1] < rule("Gat_b"):
            raise LayoutError(f"{name}: split gate halves at column {i} too close")
        tracks = sorted(p.node[1] for p in pads.get((i, "g"), ()) if p.node[0] == i)
        if any(b - a == 1 for a, b in zip(tracks, tracks[1:])):
            raise LayoutError(f"{name}: gate {i} has contacts on neighbouring tracks")
    for net, a, b in bar_runs(cols, bars):
        y = T.track_y(T.TRACK_GATE)
        x0, x1 = _x(a) - hg, _x(b) + hg
        for j in range(a - 1, b + 2):
            for pad in pads.get((j, "bar:" + net), ()):
                pad_at(j, T.TRACK_GATE, net)
                x0, x1 = min(x0, _x(j) - hp), max(x1, _x(j) + hp)
        drawn.append((net, c.rect(L.GATPOLY, x0, y - hp, x1, y + hp, net=net)))
    _join_pads(c, name, drawn, cuts)
    for side in "np":
        if rl.span[side] is not None:
            r0, r1 = rl.y[side]
            c.rect(L.GATPOLY, rl.span[side][0] - hg, r0, rl.span[side][1] + hg, r1, net=rl.net[side])
    contacts = {node for node, _, _ in cuts}
    for i, col, isl in cols:
        if not isinstance(col, Diff):
            continue
        bands = band_of[id(isl)]
        for net, side in ((col.n, "n"), (col.p, "p")):
            if net is None:
                continue
            for t in grid.tracks:
                y = _cont_y(t, bands[side])
                if owner.get((i, t)) == net and y is not None:
                    contacts.add((i, t))
                    c.rect(L.CONT, _x(i) - T.CONT // 2, y - T.CONT // 2, _x(i) + T.CONT // 2, y + T.CONT // 2)

    # Metal1
    hw, hl = T.ROUTE_W // 2, T.LAND_W // 2
    for (i, t), net in sorted(owner.items()):
        x, y = _x(i), T.track_y(t)
        a = hl if (i, t) in contacts else hw
        c.rect(L.METAL1, x - a, y - hw, x + a, y + hw, net=net)
        if owner.get((i + 1, t)) == net:
            c.rect(L.METAL1, x, y - hw, _x(i + 1), y + hw, net=net)
        if owner.get((i, t + 1)) == net:
            c.rect(L.METAL1, x - hw, y, x + hw, T.track_y(t + 1), net=net)
            if (owner.get((i + 1, t)) == net and owner.get((i + 1, t + 1)) == net
                    and _x(i + 1) - _x(i) - T.ROUTE_W < rule("M1_b")):   # no hole narrower than M1.b
                c.rect(L.METAL1, x - hw, y, _x(i + 1) + hw, T.track_y(t + 1), net=net)
        if net == "VSS" and t == T.TRACK_VSS + 1:
            c.rect(L.METAL1, x - hw, 0, x + hw, y, net=net)
        if net == "VDD" and t == T.TRACK_VDD - 1:
            c.rect(L.METAL1, x - hw, y, x + hw, T.HEIGHT, net=net)
    for net in pins:
        (g,) = [g for g in nets[net].groups if g.kind == "pin"]
        sx, t = g.done
        y = T.track_y(t)
        land = Rect(sx - T.ACCESS_L // 2, y - T.ACCESS_W // 2, sx + T.ACCESS_L // 2, y + T.ACCESS_W // 2)
        # the landing is ACCESS_W high: it runs at that height over the net's own nodes
        # near it on the track, so its edges meet theirs without a notch
        # (and over any further one that would leave a notch narrower than M1.b)
        x0, x1 = land.x0, land.x1
        for i in grid.cols:
            if owner.get((i, t)) == net and abs(_x(i) - sx) < T.ACCESS_KEEP:
                a = hl if (i, t) in contacts else hw
                x0, x1 = min(x0, _x(i) - a), max(x1, _x(i) + a)
        grown = True
        while grown:
            grown = False
            for i in grid.cols:
                a = hl if (i, t) in contacts else hw
                if (owner.get((i, t)) == net and (x0 - rule("M1_b") < _x(i) + a < x0 or x1 < _x(i) - a < x1 + rule("M1_b"))):
                    x0, x1, grown = min(x0, _x(i) - a), max(x1, _x(i) + a), True
        c.rect(L.METAL1, x0, land.y0, x1, land.y1, net=net)
        pin(c, net, land)
    power_pins(c)
    return c
