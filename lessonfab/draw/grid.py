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
A gate of a rail's net in an island too wide to hang under that rail (a widened
clocked device) stays off it and is routed on Metal1 like any other gate; a
diffusion of the net in such an island neither extends the rail nor takes a pad
on it (it is joined to the rail on Metal1).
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
class Strap(Space):
    """A Space whose first column carries a poly strap from the bottom rail to the top
    rail of net (no Activ there, so no device): the net's two rails become one poly
    node that Metal1 crosses freely, and its contact may sit on the strap."""
    net: str = ""


@dataclass(frozen=True)
class Wide:
    """Between two columns (or before an island's first column): the step there is
    WIDEN longer, so a gate contact and a wire on the neighbouring column fit side by
    side, or a wire passes down beside a supply strap."""


@dataclass(frozen=True)
class Wire:
    """Metal1 drawn by hand for one net, on the router's grid: a path of nodes
    (half-column i, track t), each step along one track or one half-column (the
    half-columns are counted left to right over every island's columns, as
    columns() lists them). A net with wires is not routed: its wires are all its
    Metal1. A diffusion contact of the net is drawn where a wire covers the column's
    node on its diffusion track; a gate of the net gets its contact where a wire covers
    a place its poly can take (on the gate's own column first). A wire over another
    net's contact touches it, as drawn: a short that LVS names. Only nets that are not
    pins, supplies or poly rails may be drawn by hand."""
    net: str
    path: tuple

    def nodes(self) -> list:
        out = []
        for (i0, t0), (i1, t1) in zip(self.path, self.path[1:]):
            if i0 != i1 and t0 != t1:
                raise LayoutError(f"wire {self.net}: step {(i0, t0)} -> {(i1, t1)} is neither along a track "
                                  "nor along a half-column")
            out += [(i, t) for i in range(min(i0, i1), max(i0, i1) + 1) for t in range(min(t0, t1), max(t0, t1) + 1)]
        if len(self.path) == 1:
            out.append(tuple(self.path[0]))
        return list(dict.fromkeys(out))


def columns(items: list) -> dict:
    """Half-column index of every column, by (island number, column number in the
    island, Wide markers not counted): what a Wire's path names."""
    cols, _, _ = place(items)
    islands = list({id(il): il for _, _, il in cols})
    out, seen = {}, {}
    for i, _, il in cols:
        k = islands.index(id(il))
        out[(k, seen.get(k, 0))] = i
        seen[k] = seen.get(k, 0) + 1
    return out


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
    """Half-column index of every column: [(i, column, island)], the indices i
    whose step to i + 1 is widened (Wide markers), and the straps [(i, net)]."""
    cols, widen, i = [], set(), 0
    straps = []
    for it in items:
        if isinstance(it, Space):
            if isinstance(it, Strap):
                straps.append((i, it.net))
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
    return cols, widen, straps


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


def _nets(rail) -> tuple:
    return () if rail is None else (rail,) if isinstance(rail, str) else tuple(rail)


class _Rails:
    """Where the rails run, which gates and pads they join, which islands lie under them.
    A rail is keyed (band, net): a band may hold rails of several nets side by side,
    each spanning its own gates (they must not meet: LayoutError). A Strap column
    joins a net's bottom and top rails in poly."""

    def __init__(self, cols, x, bottom, top, active=frozenset(), straps=()):
        self.x = x
        self.keys = [(b, n) for b, rail in (("n", bottom), ("p", top)) for n in _nets(rail)]
        self.net = {r: r[1] for r in self.keys}
        self.y = {r: (T.POLY_RAIL_LO, T.POLY_RAIL_HI) if r[0] == "n" else (T.TOP_RAIL_LO, T.TOP_RAIL_HI)
                  for r in self.keys}
        self.track = {r: T.TRACK_BELOW_N if r[0] == "n" else T.TRACK_ABOVE_P for r in self.keys}
        self.gates = {}     # (column, half) -> rail key
        self.drivers = set()   # (column, rail key): diffusions of a rail's net that may take a pad on it
        xs = {r: [] for r in self.keys}
        for i, col, isl in cols:
            if isinstance(col, Diff):
                for r in self.keys:
                    if getattr(col, r[0]) == r[1] and self.fits(isl, r[0]):
                        xs[r].append(x(i))
                        self.drivers.add((i, r))
                continue
            for h, net, _ in _halves(col):
                for r in self.keys:
                    side = r[0]
                    if net is not None and net == r[1] and self.fits(isl, side) and (
                            h in ("g", side) or self.across(i, col, side, active)):
                        self.gates[(i, h)] = r
                        xs[r].append(x(i))
        for i, net in straps:
            for r in (("n", net), ("p", net)):
                if r not in xs:
                    raise LayoutError(f"strap {net}: no {r[0]} rail of that net")
                xs[r].append(x(i))
        self.span = {r: (min(v), max(v)) if v else None for r, v in xs.items()}

    def overlaps(self):
        """Rails of one band that come within Gat.b of each other: [(net, net)]."""
        bad = []
        reach = T.GATE_L + rule("Gat_b")
        for a in self.keys:
            for b in self.keys:
                sa, sb = self.span[a], self.span[b]
                if a < b and a[0] == b[0] and sa and sb and sa[0] < sb[1] + reach and sb[0] < sa[1] + reach:
                    bad.append((a[1], b[1]))
        return bad

    @staticmethod
    def fits(isl, side) -> bool:
        """Can the island's Activ on this side hang under the rail? A gate of the rail's
        net in an island too wide for it (a widened clocked device) stays off the rail:
        it is contacted and routed on Metal1 like any other gate, and the island must
        then lie outside the rail's span."""
        if side == "n":
            return isl.wn <= T.N_ACTIV_TOP - T.RAIL_N_ACTIV_LO
        return isl.wp <= T.RAIL_P_ACTIV_HI - T.P_ACTIV_BOT

    @staticmethod
    def across(i, col, side, active) -> bool:
        """May the other band's half of split gate i hang on this side's rail? Only
        with no device and no Activ on this side at i or beside it (its poly crosses
        the empty band)."""
        return (isinstance(col, Split) and getattr(col, side) is None
                and not any((j, side) in active for j in (i - 1, i, i + 1)))

    def under(self, side, x0, x1) -> bool:
        """Does [x0, x1] come within Gat.b of a rail on this side (horizontally)?"""
        reach = T.POLY_PAD // 2 + rule("Gat_b")
        return any(r[0] == side and self.span[r] is not None and x0 < self.span[r][1] + reach
                   and self.span[r][0] - reach < x1 for r in self.keys)

    def clear(self, x, t) -> bool:
        """A pad centred at x on track t (of a net off the rails) keeps Gat.b from both."""
        y = T.track_y(t)
        lo, hi = y - T.POLY_PAD // 2, y + T.POLY_PAD // 2
        for side in "np":
            r0, r1 = (T.POLY_RAIL_LO, T.POLY_RAIL_HI) if side == "n" else (T.TOP_RAIL_LO, T.TOP_RAIL_HI)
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
               rounds: int = 200, seed: int = 0, wires=(), bars=(), rail_reach: bool = False,
               gate_bars=(), deep: bool = False) -> Canvas:
    """widen: half-column indices i after which the step to i + 1 is WIDEN longer.
    rails: (bottom net, top net), each joined by a poly rail (or None).
    wires: Wire paths drawn by hand; their nets are not routed.
    bars: nets whose split halves are joined by a poly bar on TRACK_MID (see _bar_spans).
    rail_reach: each rail runs on over up to BAR_REACH free columns past its last gate,
    and takes its Metal1 contact on any column with no gate beside it (a Space), so a
    net on both rails is joined beside the pairs it serves.
    gate_bars: nets whose neighbouring full gates (only diffusion between them) are joined
    by a poly bar on the gate track, under other nets' Metal1 (a multi-finger stage).
    deep: a supply contact sits on the track beside its rail when its Activ reaches
    it, so a wire of another net may pass over the supply column on the diffusion track.
    Routing is deterministic (seed); a drawing once made is handed out as a copy."""
    key = repr((name, items, pins, sorted(widen), rails, rounds, seed, tuple(wires), tuple(bars), rail_reach,
                tuple(gate_bars), deep))
    if key not in _MADE:
        for k in range(SEED_TRIES):   # a routing whose gate pads nearly meet: route again
            try:
                _MADE[key] = _build(name, items, pins, widen, rails, rounds, seed + k, tuple(wires), tuple(bars),
                                    rail_reach, tuple(gate_bars), deep)
                break
            except PadClash as e:
                err = e
        else:
            raise err
    return copy.deepcopy(_MADE[key])


def _hand_drawn(name, wires, grid, pins, rails) -> dict:
    """node -> net of the wires drawn by hand."""
    drawn = {}
    for w in wires:
        if w.net in SUPPLY or w.net in pins or w.net in rails:
            raise LayoutError(f"{name}: wire {w.net}: only nets that are not pins, supplies or poly rails are "
                              "drawn by hand")
        for n in w.nodes():
            if n not in grid.nodes:
                raise LayoutError(f"{name}: wire {w.net}: node {n} is outside the cell's grid "
                                  f"(half-columns {grid.cols[0]}..{grid.cols[-1]}, tracks 1..{T.TRACKS - 1})")
            drawn.setdefault(n, w.net)
    return drawn


def _hand_pads(groups: list, drawn: dict) -> dict:
    """A gate contact for each gate group of a hand-drawn net where its wire passes:
    the gate's own column first, else a neighbouring diffusion column."""
    pads = {}
    for net, g in groups:
        on = [cd for cd in g.cands if drawn.get(cd.node) == net]
        if on:
            own = [cd for cd in on if cd.node[0] == cd.info[0]]
            pads[g.key] = (net, (own or on)[0])
    return pads


BAR_REACH = 3


def _bar_y() -> tuple:
    y = T.track_y(T.TRACK_MID)
    return y - T.POLY_PAD // 2, y + T.POLY_PAD // 2


def _bar_spans(name, cols, bars, gates, last, straps=()) -> dict:
    """A bar joins every split half (NMOS half from below, PMOS half from above) and
    full gate of its net with one poly strip along TRACK_MID, from its first to its last
    such column: a crossing under the Metal1 of the diffusion columns between (a
    transmission-gate pair's select under its shared output). Every other gate in the
    span, or beside it, must be a split whose halves end Gat.b short of the strip (their
    pads then stay off it). The strip runs on over up to BAR_REACH further columns on
    each side that are not gates (a diffusion column, a Space) while the gate beyond
    stays clear, so its contact may sit outside the pair."""
    spans = {}
    b0, b1 = _bar_y()

    def clash(i, net):
        """The other net whose poly at gate column i would come within Gat.b of the bar."""
        for j, snet in straps:    # a strap crosses every track
            if j == i and snet != net:
                return snet
        if i not in gates:
            return None
        col, bands = gates[i]
        if isinstance(col, Gate):
            return None if col.net == net else col.net   # its own full gate crosses the bar
        for half, hnet, band in _halves(col):
            lo, hi = _extent(bands, band)
            if hnet != net and hi + rule("Gat_b") > b0 and lo - rule("Gat_b") < b1:
                return hnet
        return None

    for net in bars:
        idx = [i for i, col, _ in cols if (isinstance(col, Split) and net in (col.n, col.p))
               or (isinstance(col, Gate) and col.net == net)]
        if not idx:
            raise LayoutError(f"{name}: bar {net} joins no gate")
        a, b = min(idx), max(idx)
        for _ in range(BAR_REACH):
            if a - 1 >= 0 and a - 1 not in gates and not clash(a - 1, net) and not clash(a - 2, net):
                a -= 1
            if b + 1 <= last and b + 1 not in gates and not clash(b + 1, net) and not clash(b + 2, net):
                b += 1
        for i in range(a - 1, b + 2):
            other = clash(i, net)
            if other:
                raise LayoutError(f"{name}: bar {net} comes within Gat.b of {other} at column {i}")
        spans[net] = (a, b)
    return spans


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


def gate_bar_runs(cols, gate_bars) -> list:
    """Runs of full gates of one gate-bar net that follow each other in an island with only
    diffusion between them: [(net, first gate column, last gate column)], two gates or more."""
    runs, prev = [], None
    for i, col, isl in cols:
        if isinstance(col, Diff):
            continue
        net = col.net if isinstance(col, Gate) and col.net in gate_bars else None
        if net and prev and prev[0] == net and prev[1] is isl and runs and runs[-1][2] == prev[2]:
            runs[-1] = (net, runs[-1][1], i)
        elif net:
            runs.append((net, i, i))
        prev = (net, isl, i) if net else None
    return [r for r in runs if r[2] > r[1]]


def _build(name, items, pins, widen, rails, rounds, seed, wires=(), bars=(), rail_reach=False,
           gate_bars=(), deep=False) -> Canvas:
    c = Canvas(name)
    cols, marked, straps = place(items)
    _x = _xs(set(widen) | marked)
    last = max(i for i, _, _ in cols)
    for it in reversed(items):   # a Space closing the cell keeps its columns free for routing
        if not isinstance(it, Space):
            break
        last += 2
    right = _x(last) + T.CONT // 2 + rule("Cnt_c")
    frame(c, -(-(right + T.ACT_EDGE) // T.SITE))
    grid = Grid(last + 2, _x, c.width)
    runs = activ_runs(cols)
    active = {(i, band) for _, band, a, b in runs for i in range(a, b + 1)}
    rl = _Rails(cols, _x, *rails, active, straps)
    gate_cols = {i for i, col, _ in cols if not isinstance(col, Diff)}
    reach_pads = {r: [] for r in rl.keys}
    if rail_reach:
        for r in rl.keys:
            if rl.span[r] is None:
                continue
            on = [i for i in range(last + 2) if rl.span[r][0] <= _x(i) <= rl.span[r][1]]
            a, b = min(on), max(on)
            for _ in range(BAR_REACH):
                if a - 1 >= 0 and a - 1 not in gate_cols and a - 2 not in gate_cols:
                    a -= 1
                if b + 1 <= last + 1 and b + 1 not in gate_cols and b + 2 not in gate_cols:
                    b += 1
            rl.span[r] = (_x(a), _x(b))
            reach_pads[r] = [j for j in range(a, b + 1) if not {j - 1, j, j + 1} & gate_cols
                             and (j, r[0]) not in active and j not in {s for s, _ in straps}]
    if rl.overlaps():
        raise LayoutError(f"{name}: rails of {rl.overlaps()[0]} meet on one band")
    half_act = T.CONT // 2 + rule("Cnt_c")

    # island bands: under the top rail the PMOS hangs from RAIL_P_ACTIV_HI
    band_of = {}
    for isl in {id(il): il for _, _, il in cols}.values():
        xs = [_x(i) for i, _, il in cols if il is isl]
        x0, x1 = min(xs) - half_act, max(xs) + half_act
        b = _bands(isl, rl.under("p", x0, x1))
        if rl.under("n", x0, x1) and b["n"][0] < T.RAIL_N_ACTIV_LO:
            raise LayoutError(f"{name}: NMOS Activ {isl.wn} nm too wide under the {_nets(rails[0])} rail")
        band_of[id(isl)] = b

    # nets and their groups
    nets, fixed = {}, {}

    def group(net, g):
        if net not in nets:
            nets[net] = Net(net, [], {"VSS": T.TRACK_VSS, "VDD": T.TRACK_VDD}.get(net))
        nets[net].groups.append(g)

    gates = {i: (col, band_of[id(isl)]) for i, col, isl in cols if not isinstance(col, Diff)}

    bar_spans = _bar_spans(name, cols, bars, gates, last + 1, straps)
    bar_y = _bar_y()

    def on_bar(i, net):
        return net in bar_spans and bar_spans[net][0] <= i <= bar_spans[net][1]

    def extent(i, half, bands, band):
        lo, hi = _extent(bands, band)
        col = gates[i][0]
        net = getattr(col, half, None) if half in ("n", "p") else col.net
        if net is not None and on_bar(i, net):   # the half reaches its bar
            lo, hi = min(lo, bar_y[0]), max(hi, bar_y[1])
        side = rl.gates.get((i, half))
        if side and side[0] == "n":
            lo = T.POLY_RAIL_LO
        if (side and side[0] == "p") or (half == "g" and (rl.gates.get((i, "p")) or ("",))[0] == "p"):
            hi = T.TOP_RAIL_HI
        return lo, hi

    hg, hp = T.GATE_L // 2, T.POLY_PAD // 2
    bar_rects = {net: Rect(_x(a) - hp, bar_y[0], _x(b) + hp, bar_y[1]) for net, (a, b) in bar_spans.items()}

    def near_bar(cd, net):
        """Would this pad (with its jog) come within Gat.b of another net's bar?"""
        (j, t), (i, reach, _) = cd.node, cd.info
        xs = (_x(i) - hg, _x(i) + hg, _x(j) - hp, _x(j) + hp, _x(reach) - hg, _x(reach) + hg)
        y = T.track_y(t)
        pad = Rect(min(xs), y - hp, max(xs), y + hp)
        return any(n != net and pad.gap(r) < rule("Gat_b") for n, r in bar_rects.items())

    static = {i: set().union(*(_covered(extent(i, h, b, band)) for h, _, band in _halves(col)))
              for i, (col, b) in gates.items()}
    rail_cands = {r: [] for r in rl.keys}
    gb_of = {}                 # gate column -> its gate bar (net, first, last)
    gb_rects = []              # (net, Rect) of each gate bar
    for run in gate_bar_runs(cols, gate_bars):
        net, a, b = run
        for i in range(a, b + 1, 2):
            gb_of[i] = run
        y = T.track_y(T.TRACK_GATE)
        # the bar alone (a pad past its end is checked against other nets' pads when drawn)
        gb_rects.append((net, Rect(_x(a) - T.GATE_L // 2, y - hp, _x(b) + T.GATE_L // 2, y + hp)))
    for i, col, isl in cols:
        bands = band_of[id(isl)]
        if i in gb_of:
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
                r = (side, net)
                if (i, r) in rl.drivers and _pad_fits(rl.track[r], bands) and all(
                        abs(_x(g) - _x(i)) - T.POLY_PAD // 2 - T.GATE_L // 2 >= rule("Gat_b")
                        for g in (i - 1, i + 1) if g in gates):
                    rail_cands[r].append(Cand((i, rl.track[r]), (), (i, i, ("rail", r))))
            continue
        fits = [t for t in grid.tracks if _pad_fits(t, bands)]
        for half, net, band in _halves(col):
            if on_bar(i, net):
                continue    # contacted on its bar
            ts = (fits if half == "g" else
                  [t for t in fits if t <= T.TRACK_MID or (t <= T.TRACK_P and col.p is None)] if half == "n" else
                  [t for t in fits if t >= T.TRACK_MID or (t >= T.TRACK_GATE and col.n is None)])
            side = rl.gates.get((i, half)) or (half == "g" and rl.gates.get((i, "p")))
            cands = []
            for t in ts:
                y = T.track_y(t)
                lo, hi = extent(i, half, bands, band)
                own = _covered((min(lo, y - T.POLY_PAD // 2), max(hi, y + T.POLY_PAD // 2))) - static[i]
                # keyed by half: the two halves of one split gate may both reach a track
                # (each keeps Gat.b from the other, checked when drawn); a pad jogged
                # there claims every half's key
                own = tuple(("jog", i, u, half) for u in sorted(own))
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
                        cands.append(Cand((d, t), own + tuple(("jog", far, t, h) for h in "gnp"), (i, d, half)))
                    elif isinstance(gates[far][0], Gate) and half == "g" and gates[far][0].net == net:
                        cands.append(Cand((d, t), own, (i, far, half)))   # one bar joins both gates
            cands = tuple(cd for cd in cands if cd.node in grid.nodes and not near_bar(cd, net)
                          and all(_pad_rect(_x, cd).gap(r) >= rule("Gat_b") for n2, r in gb_rects if n2 != net))
            if side:
                rail_cands[side] += cands
                continue
            if not cands:
                raise LayoutError(f"{name}: no gate contact track for {net}")
            group(net, Group("gate", cands, (i, half), linked=half == "g"))
    strap_nets = {net for _, net in straps}
    joined = {}
    for r in rl.keys:
        rail_cands[r] += [Cand((j, rl.track[r]), (), (j, j, ("rail", r))) for j in reach_pads[r]]
        if rl.span[r] is not None:
            cs = tuple(cd for cd in rail_cands[r] if cd.node in grid.nodes and not near_bar(cd, r[1]))
            if r[1] in strap_nets:   # both rails and the strap are one poly node
                joined.setdefault(r[1], []).extend(cs)
            else:
                group(r[1], Group("gate", cs, ("rail", r), linked=True))
    for j, net in straps:
        joined.setdefault(net, []).extend(
            cd for cd in (Cand((j, t), (), (j, j, ("strap", net))) for t in range(T.TRACK_NDIFF, T.TRACK_PDIFF + 1))
            if cd.node in grid.nodes and not near_bar(cd, net))
    for net, cs in joined.items():
        group(net, Group("gate", tuple(cs), ("rails", net), linked=True))
    for net, (a, b) in bar_spans.items():   # a contact anywhere along the bar
        cs = tuple(Cand((i, T.TRACK_MID), (), (i, i, "bar")) for i in range(a, b + 1) if (i, T.TRACK_MID) in grid.nodes)
        group(net, Group("gate", cs, ("bar", net), linked=True))
    for net, a, b in gate_bar_runs(cols, gate_bars):
        if not _pad_fits(T.TRACK_GATE, gates[a][1]):
            raise LayoutError(f"{name}: the {net} bar does not fit on the gate track")
        # a pad on the bar, or just past its end on a diffusion column clear of other gates
        others = [Rect(_x(i) - T.GATE_L // 2, T.POLY_BOT, _x(i) + T.GATE_L // 2, T.POLY_TOP)
                  for i, (col, _) in gates.items() if all(h[1] != net for h in _halves(col))]
        cs = tuple(Cand((j, T.TRACK_GATE), (), (j, j, "gbar:" + net)) for j in range(a - 1, b + 2)
                   if (j, T.TRACK_GATE) in grid.nodes
                   and T.POLY_EDGE <= _x(j) - hp and _x(j) + hp <= c.width - T.POLY_EDGE
                   and all(_pad_rect(_x, Cand((j, T.TRACK_GATE), (), (j,))).gap(o) >= rule("Gat_b")
                           for o in others + [r for n2, r in gb_rects if n2 != net]))
        group(net, Group("gate", cs, ("gbar", a), linked=True))
    if gate_bars:   # pads of two nets (a bar's among them) keep Gat.b: each claims the strip it needs
        for n in nets.values():
            for g in n.groups:
                if g.kind == "gate":
                    g.cands = tuple(Cand(cd.node, cd.zones + _pad_zones(_x, cd), cd.info) for cd in g.cands)
    pin_tracks = tuple(t for t in grid.tracks
                       if T.track_y(t) - T.ACCESS_W // 2 - T.RAIL_W // 2 >= rule("M1_b")
                       and T.HEIGHT - T.RAIL_W // 2 - T.track_y(t) - T.ACCESS_W // 2 >= rule("M1_b"))
    for p in pins:
        group(p, Group("pin", pin_tracks, p))

    drawn = _hand_drawn(name, wires, grid, pins, rails)
    by_hand = set(drawn.values())
    hand_pads = _hand_pads([(n, g) for n in by_hand if n in nets for g in nets[n].groups if g.kind == "gate"], drawn)
    routed = [n for k, n in nets.items() if k not in by_hand]
    router = Router(grid, routed, fixed, drawn, {z for _, cd in hand_pads.values() for z in cd.zones})
    try:
        owner = router.route(rounds=rounds, seed=seed)
    except RouteError as e:
        err = LayoutError(f"{name}: {e}")
        err.bad = getattr(e, "bad", [])
        raise err from e
    c.route_rounds = router.rounds
    for n, net in drawn.items():
        owner.setdefault(n, net)   # a wire over another net's node: that node stays the other net's
    c.routes = {n.name: sorted(n.nodes) for n in router.nets}
    c.routes.update({net: sorted(k for k, v in drawn.items() if v == net) for net in by_hand})

    # front end
    for isl, band, a, b in runs:
        y0, y1 = band_of[id(isl)][band]
        c.rect(L.ACTIV, _x(a) - half_act, y0, _x(b) + half_act, y1)
    pads = {}
    for n in router.nets:
        for cs in n.pads.values():
            for cd in cs:
                pads.setdefault((cd.info[0], cd.info[2]), set()).add(cd)
    for _, cd in hand_pads.values():
        pads.setdefault((cd.info[0], cd.info[2]), set()).add(cd)
    hg, hp = T.GATE_L // 2, T.POLY_PAD // 2

    def pad_at(j, t, net):
        y = T.track_y(t)
        cuts.append(((j, t), net, c.rect(L.CONT, _x(j) - T.CONT // 2, y - T.CONT // 2,
                                         _x(j) + T.CONT // 2, y + T.CONT // 2)))
        return y

    drawn, cuts = [], []    # gate pads and their contacts: one net's must not nearly meet either
    free_cols = [(j, Diff(None, None), None) for j in sorted(set().union(*reach_pads.values()))
                 if j not in {i for i, _, _ in cols}]
    for i, col, isl in cols + free_cols:
        if isinstance(col, Diff):
            for r in rl.keys:
                for pad in pads.get((i, ("rail", r)), ()):
                    (j, t) = pad.node
                    y = pad_at(j, t, rl.net[r])
                    r0, r1 = rl.y[r]
                    c.rect(L.GATPOLY, _x(j) - hp, min(y - hp, r0), _x(j) + hp, max(y + hp, r1), net=rl.net[r])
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
    for j, net in straps:
        for pad in sorted(pads.get((j, ("strap", net)), ()), key=lambda p: p.node):
            y = pad_at(*pad.node, net)
            drawn.append((net, c.rect(L.GATPOLY, _x(j) - hp, y - hp, _x(j) + hp, y + hp, net=net)))
    for net, r in bar_rects.items():
        a, b = bar_spans[net]
        for pad in sorted(set().union(*(pads.get((i, "bar"), set()) for i in range(a, b + 1))), key=lambda p: p.node):
            pad_at(*pad.node, net)
        drawn.append((net, c.rect(L.GATPOLY, r.x0, r.y0, r.x1, r.y1, net=net)))
    for net, a, b in gate_bar_runs(cols, gate_bars):
        y = T.track_y(T.TRACK_GATE)
        x0, x1 = _x(a) - hg, _x(b) + hg
        for j in range(a - 1, b + 2):
            for pad in pads.get((j, "gbar:" + net), ()):
                pad_at(j, T.TRACK_GATE, net)
                x0, x1 = min(x0, _x(j) - hp), max(x1, _x(j) + hp)
        drawn.append((net, c.rect(L.GATPOLY, x0, y - hp, x1, y + hp, net=net)))
    _join_pads(c, name, drawn, cuts)
    for r in rl.keys:
        if rl.span[r] is not None:
            r0, r1 = rl.y[r]
            c.rect(L.GATPOLY, rl.span[r][0] - hg, r0, rl.span[r][1] + hg, r1, net=rl.net[r])
    for j, net in straps:
        c.rect(L.GATPOLY, _x(j) - hg, T.POLY_RAIL_LO, _x(j) + hg, T.TOP_RAIL_HI, net=net)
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
    for w in wires:   # as drawn, also where it runs over another net's node
        for (i0, t0), (i1, t1) in zip(w.path, w.path[1:]):
            (x0, x1), (y0, y1) = sorted((_x(i0), _x(i1))), sorted((T.track_y(t0), T.track_y(t1)))
            c.rect(L.METAL1, x0 - hw, y0 - hw, x1 + hw, y1 + hw, net=w.net)
    def grow(net, t, x0, x1):
        """x0..x1 on track t run over the net's own nodes it overlaps or nearly meets (no notch
        narrower than M1.b where its edges meet theirs)."""
        grown = True
        while grown:
            grown = False
            for i in grid.cols:
                a = hl if (i, t) in contacts else hw
                if (owner.get((i, t)) == net and (x0 - rule("M1_b") < _x(i) + a < x0 or x1 < _x(i) - a < x1 + rule("M1_b"))):
                    x0, x1, grown = min(x0, _x(i) - a), max(x1, _x(i) + a), True
        return x0, x1

    lands = {}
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
        lands[net] = (land, t, *grow(net, t, x0, x1))
    # a second Via1 access point where the layout leaves room: a landing on a site centre of a pin
    # track (nearest the first one first), grown over the net's own nodes like the first, joined
    # to the first where they would nearly meet on one track; it must cover one of the net's own
    # nodes, keep M1.b from every other net's Metal1 and the other pins' landings, M1_EDGE from
    # the cell's sides, and meet or keep M1.b from the net's own Metal1 (no notch)
    extra = {}

    def second(net, s2, t2):
        """The landing at (s2, t2) as (joined, [Rect, ...]), or None where it does not fit: on a
        track where the net has no node under it, a stub along a column from the net's node on the
        next track joins it."""
        land, t, x0, x1 = lands[net]
        others = [r for l, r, n in c.shapes if l == L.METAL1 and n != net] + \
                 [Rect(a0, o.y0, a1, o.y1) for n, (o, _, a0, a1) in lands.items() if n != net] + \
                 [r for n, (_, rs) in extra.items() if n != net for r in rs]
        own = c.on(L.METAL1, net) + [Rect(x0, land.y0, x1, land.y1)]
        y = T.track_y(t2)
        e0, e1 = s2 - T.ACCESS_L // 2, s2 + T.ACCESS_L // 2
        for i in grid.cols:
            if owner.get((i, t2)) == net and abs(_x(i) - s2) < T.ACCESS_KEEP:
                a = hl if (i, t2) in contacts else hw
                e0, e1 = min(e0, _x(i) - a), max(e1, _x(i) + a)
        joined = t2 == t and min(e1, x1) - max(e0, x0) > -rule("M1_b")
        if joined:
            e0, e1 = min(e0, x0), max(e1, x1)
        ways = []
        if joined or any(owner.get((i, t2)) == net and e0 <= _x(i) <= e1 for i in grid.cols):
            ways.append((e0, e1, None))
        else:
            ways += [(min(e0, _x(i) - hw), max(e1, _x(i) + hw), (i, u)) for i in grid.cols for u in (t2 - 1, t2 + 1)
                     if owner.get((i, u)) == net and (i, t2) not in owner and abs(_x(i) - s2) < T.ACCESS_KEEP]
        for f0, f1, stub in ways:
            f0, f1 = grow(net, t2, f0, f1)
            if not (T.M1_EDGE <= f0 and f1 <= c.width - T.M1_EDGE):
                continue
            rs = [Rect(f0, y - T.ACCESS_W // 2, f1, y + T.ACCESS_W // 2)]
            if stub:
                yu = T.track_y(stub[1])
                rs.append(Rect(_x(stub[0]) - hw, min(y, yu), _x(stub[0]) + hw, max(y, yu)))
            if any(o.gap(r) < rule("M1_b") for o in others for r in rs):
                continue
            if not c.no_notch(rs, net, own[-1:]):
                continue
            return joined, rs
        return None

    def spots(net):
        land, t, _, _ = lands[net]
        sx = (land.x0 + land.x1) // 2
        return sorted(((s2, t2) for t2 in pin_tracks for s2 in grid.sites if (s2, t2) != (sx, t)),
                      key=lambda p: (abs(p[1] - t), abs(p[0] - sx)))

    # the pins with the fewest places first, so one pin's second landing leaves another its only one
    fits = {net: [p for p in spots(net) if second(net, *p)] for net in pins}
    for net in sorted(pins, key=lambda n: (len(fits[n]), pins.index(n))):
        for p in fits[net]:
            got = second(net, *p)
            if got is None:
                continue
            joined, rs = got
            if joined:
                land, t, _, _ = lands[net]
                lands[net] = (land, t, rs[0].x0, rs[0].x1)
            else:
                extra[net] = (False, rs)
            break
    for net, (_, rs) in extra.items():
        for r in rs:
            c.rect(L.METAL1, r.x0, r.y0, r.x1, r.y1, net=net)
    for net in pins:
        land, t, x0, x1 = lands[net]
        c.rect(L.METAL1, x0, land.y0, x1, land.y1, net=net)
        pin(c, net, land)
    power_pins(c)
    return c
