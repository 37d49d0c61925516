"""A Metal1 router on the node grid of draw/grid.py (negotiated congestion).

The grid: a node (i, t) sits on half-column i (x = grid.x(i)) and Metal1 track t.
Every node is a ROUTE_W square (LAND_W along the track where it holds a contact),
and nodes of one net that are neighbours along a track or a half-column are joined
by a ROUTE_W bar. The template makes this grid correct by construction:

- nodes of different nets on one track keep NODE_KEEP apart (a landing, M1.b and
  a wire); nodes one track apart keep M1.b by TRACK - ROUTE_W, and diagonally too;
- the rails are the tracks 0 (VSS) and TRACKS (VDD): a VSS node on track 1 joins
  its rail straight down (ROUTE_W keeps M1.b from the rail for every other net).

A net is a list of groups its tree must reach: a fixed node (a diffusion
contact), one of several gate-contact candidates (the router picks one; a
candidate may also claim poly "zones", see draw/grid.py, which two nets cannot
share), or a pin spot (a Via1 landing at a site centre on a track; every node
within ACCESS_KEEP along the track is kept for the net).

Routing is PathFinder-like: every net is ripped up and re-routed by Dijkstra each
round against the others' present use, sharing costs more each round and nodes
that stay contested gather history cost, until no node, zone or pin keep-out is
shared.
"""
import heapq
import random
from dataclasses import dataclass, field

from .. import template as T


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Cand:
    node: tuple                 # the Metal1 node (i, t) of the contact
    zones: tuple = ()           # poly zones the choice claims
    info: object = None         # for the caller (e.g. the gate column of a jogged pad)


@dataclass
class Group:
    kind: str                   # fixed | gate | pin
    cands: tuple                # Cand; for a pin: the tracks it may use (ints)
    key: object = None
    done: object = None         # the Cand met (fixed, gate) or (x, t) spot (pin)
    linked: bool = False        # candidates joined by poly (one gate, or gates on a rail)


@dataclass
class Net:
    name: str
    groups: list
    rail: int | None = None     # the rail track (0 or TRACKS) of a supply net
    nodes: set = field(default_factory=set)
    pads: dict = field(default_factory=dict)   # group key -> gate contacts (Cand) taken
    zones: set = field(default_factory=set)
    keep: set = field(default_factory=set)


class Grid:
    """Which nodes exist: half-columns 0..cols-1 at x(i), tracks 1..TRACKS-1, inside
    the cell by M1_EDGE; sites are the site centres a pin landing may sit on."""

    def __init__(self, cols: int, x_of, width: int):
        self.x = x_of
        self.width = width
        self.tracks = range(1, T.TRACKS)
        self.cols = [i for i in range(cols)
                     if x_of(i) - T.LAND_W // 2 >= T.M1_EDGE
                     and x_of(i) + T.LAND_W // 2 <= width - T.M1_EDGE]
        self.nodes = {(i, t) for i in self.cols for t in self.tracks}
        # columns whose nodes are closer than NODE_KEEP: never two nets on one track
        self.close = {i: [j for j in self.cols if j != i and abs(x_of(j) - x_of(i)) < T.NODE_KEEP]
                      for i in self.cols}
        self.sites = [s for s in range(T.M2_OFFSET, width, T.SITE)
                      if s - T.ACCESS_L // 2 >= T.M1_EDGE and s + T.ACCESS_L // 2 <= width - T.M1_EDGE]

    def near(self, sx):
        """Half-columns whose nodes a landing at sx touches, and those it keeps."""
        touch = T.ACCESS_L // 2 + T.ROUTE_W // 2
        keep = [i for i in self.cols if abs(self.x(i) - sx) < T.ACCESS_KEEP]
        return [i for i in keep if abs(self.x(i) - sx) < touch], keep


class Router:
    LINK = 3      # cost of going through a gate's poly (two contacts)

    def __init__(self, grid: Grid, nets: list, fixed: dict, claimed: dict | None = None, zones: set = frozenset()):
        """claimed: nodes already drawn for nets the router leaves alone (node -> net),
        zones: the poly zones their gate contacts take."""
        self.g = grid
        self.nets = nets
        self.fixed = fixed
        # nodes a net may never use: another net's fixed node or its neighbour
        self.hard = {}
        for (i, t), net in fixed.items():
            for j in [i] + grid.close.get(i, []):
                self.hard.setdefault((j, t), set()).add(net)
        # and nodes drawn for another net, or their neighbours (a net keeps its own fixed
        # node even under such a wire: the two then touch, as drawn)
        for (i, t), net in (claimed or {}).items():
            for j in [i] + grid.close.get(i, []):
                if fixed.get((j, t), net) == net:
                    self.hard.setdefault((j, t), set()).add(net)
        self.claimed_zones = set(zones)
        # a full gate's contact candidates joined by its poly (two tracks apart or more:
        # pads on neighbouring tracks would leave a poly notch narrower than Gat.b)
        self.links = {}
        for net in nets:
            for g in net.groups:
                if g.kind == "gate" and g.linked:
                    for ca in g.cands:
                        for cb in g.cands:
                            if ca.node != cb.node and (ca.info[0] != cb.info[0] or abs(ca.node[1] - cb.node[1]) >= 2):
                                self.links.setdefault(net.name, {}).setdefault(ca.node, []).append((g, ca, cb))
        self.spots = {}
        for net in nets:
            for g in net.groups:
                if g.kind == "pin":
                    for sx in grid.sites:
                        touch, keep = grid.near(sx)
                        for t in g.cands:
                            for i in touch:
                                self.spots.setdefault((net.name, (i, t)), []).append((sx, t, tuple(keep)))

    # --- costs ------------------------------------------------------------------
    def _allowed(self, n, net):
        return n in self.g.nodes and self.hard.get(n, {net}) <= {net}

    def _others(self, n, net):
        i, t = n
        k = 0
        for m in [n] + [(j, t) for j in self.g.close.get(i, ())]:
            k += sum(1 for o in self.use.get(m, ()) if o != net)
        k += sum(1 for o in self.keepuse.get(n, ()) if o != net)
        return k

    def _cost(self, n, net):
        return (1 + self.hist.get(n, 0)) * (1 + self.pf * self._others(n, net))

    def _zone_cost(self, zones, net):
        k = sum(1 for z in zones for o in self.zoneuse.get(z, ()) if o != net)
        taken = 1e6 * sum(1 for z in zones if z in self.claimed_zones)
        return self.pf * k * 4 + sum(self.zhist.get(z, 0) for z in zones) + taken

    def _keep_cost(self, keep, t, net):
        k = 0
        for i in keep:
            k += sum(1 for o in self.use.get((i, t), ()) if o != net)
            k += 0 if self.hard.get((i, t), {net}) <= {net} else 1000
        return self.pf * k * 4

    # --- one net ----------------------------------------------------------------
    def _route_net(self, net, rng):
        """Grow the net's tree group by group (Dijkstra from the tree to the cheapest
        open group). A full gate's poly joins its contact candidates: a path may
        enter the gate at one candidate and leave at another (two contacts)."""
        name = net.name
        nodes, zones, keep, pads = set(), set(), set(), {}
        for g in net.groups:
            g.done = None
        todo = [g for g in net.groups if g.kind != "pin"] + [g for g in net.groups if g.kind == "pin"]
        rail_track = None if net.rail is None else (T.TRACK_BELOW_N if net.rail == T.TRACK_VSS else T.TRACK_ABOVE_P)
        first = None
        if rail_track is None:
            first = todo[0]
            if first.kind == "fixed":
                nodes.add(first.cands[0].node)
                first.done = first.cands[0]
        links = self.links.get(name, {})
        while any(g.done is None for g in todo):
            open_ = [g for g in todo if g.done is None]
            goals = {}      # node -> [(extra, group, what)]
            for g in open_:
                if g is first and not nodes and len(open_) > 1:
                    continue
                if g.kind == "pin":
                    for t in g.cands:
                        for i in self.g.cols:
                            for sx, tt, kp in self.spots.get((name, (i, t)), ()):
                                goals.setdefault((i, t), []).append(
                                    (self._keep_cost(kp, t, name), g, (sx, tt, kp)))
                else:
                    for cnd in g.cands:
                        goals.setdefault(cnd.node, []).append((self._zone_cost(cnd.zones, name), g, cnd))
            dist, prev, heap = {}, {}, []

            def push(n, d, p, note=None):
                if d < dist.get(n, float("inf")):
                    dist[n] = d
                    prev[n] = (p, note)
                    heapq.heappush(heap, (d, rng.random(), n, None))
                    for extra, g, what in goals.get(n, ()):
                        heapq.heappush(heap, (d + extra, rng.random(), n, (g, what)))

            for n in nodes:
                push(n, 0, None)
            if rail_track is not None:
                for i in self.g.cols:
                    n = (i, rail_track)
                    if self._allowed(n, name):
                        push(n, self._cost(n, name), None)
            if not nodes and rail_track is None:
                for cnd in first.cands:
                    if self._allowed(cnd.node, name):
                        push(cnd.node, self._cost(cnd.node, name) + self._zone_cost(cnd.zones, name),
                             None, ("start", first, cnd))
            hit = None
            while heap:
                d, _, n, goal = heapq.heappop(heap)
                if goal is not None:
                    hit = (n, goal)
                    break
                if d > dist.get(n, float("inf")):
                    continue
                i, t = n
                for m in ((i - 1, t), (i + 1, t), (i, t - 1), (i, t + 1)):
                    if m in nodes or not self._allowed(m, name):
                        continue
                    push(m, d + self._cost(m, name) + (0.2 if m[0] == i else 0), n)
                for g, ca, cb in links.get(n, ()):
                    m = cb.node
                    if m in nodes or not self._allowed(m, name):
                        continue
                    push(m, d + self.LINK + self._cost(m, name), n, ("link", g, ca, cb))
            if hit is None:
                raise RouteError(f"net {name}: cannot reach {[g.key for g in open_]}")
            n, (g, what) = hit
            while n is not None and n not in nodes:
                nodes.add(n)
                p, note = prev[n]
                if note and note[0] == "start":
                    note[1].done = note[2]
                    pads.setdefault(note[1].key, set()).add(note[2])
                    zones |= set(note[2].zones)
                elif note and note[0] == "link":
                    pads.setdefault(note[1].key, set()).update(note[2:])
                    note[1].done = note[1].done or note[2]
                n = p
            g.done = what
            if g.kind == "pin":
                sx, t, kp = what
                g.done = (sx, t)
                keep |= {(i, t) for i in kp}
            else:
                zones |= set(what.zones)
                if g.kind == "gate":
                    pads.setdefault(g.key, set()).add(what)
        net.nodes, net.zones, net.keep, net.pads = nodes, zones, keep - nodes, pads

    # --- all nets ---------------------------------------------------------------
    def _place(self, net, sign):
        for n in net.nodes:
            s = self.use.setdefault(n, [])
            s.append(net.name) if sign > 0 else s.remove(net.name)
        for z in net.zones:
            s = self.zoneuse.setdefault(z, [])
            s.append(net.name) if sign > 0 else s.remove(net.name)
        for n in net.keep:
            s = self.keepuse.setdefault(n, [])
            s.append(net.name) if sign > 0 else s.remove(net.name)

    def _conflicts(self):
        bad_nodes, bad_zones = set(), set()
        for n, us in self.use.items():
            i, t = n
            if len(set(us)) > 1:
                bad_nodes.add(n)
            for j in self.g.close.get(i, ()):
                uj = self.use.get((j, t), [])
                if us and uj and len(set(us) | set(uj)) > 1:
                    bad_nodes |= {n, (j, t)}
            if us and set(self.keepuse.get(n, [])) - set(us):
                bad_nodes.add(n)
        for z, us in self.zoneuse.items():
            if len(set(us)) > 1:
                bad_zones.add(z)
        return bad_nodes, bad_zones

    def route(self, rounds: int = 200, seed: int = 0):
        rng = random.Random(seed)
        self.use, self.zoneuse, self.keepuse = {}, {}, {}
        self.hist, self.zhist = {}, {}
        self.pf = 0.5
        order = list(self.nets)
        for net in order:
            net.nodes, net.zones, net.keep = set(), set(), set()
        for r in range(rounds):
            rng.shuffle(order)
            for net in order:
                self._place(net, -1)
                self._route_net(net, rng)
                self._place(net, +1)
            bad_nodes, bad_zones = self._conflicts()
            if not bad_nodes and not bad_zones:
                cramped = self._area_fix()
                if not cramped:
                    self.rounds = r + 1
                    return {n: net.name for net in self.nets for n in net.nodes}
                # a lone node with no room to grow: make its spot dearer and negotiate on
                bad_nodes = {n for net in cramped for n in net.nodes}
            for n in bad_nodes:
                self.hist[n] = self.hist.get(n, 0) + 1
            for z in bad_zones:
                self.zhist[z] = self.zhist.get(z, 0) + 1
            self.pf = min(self.pf * 1.3, 1e4)
        err = RouteError(f"no routing without conflicts after {rounds} rounds: "
                         f"{sorted(bad_nodes)[:8]} {sorted(map(str, bad_zones))[:4]}")
        err.bad = sorted(bad_nodes)
        raise err

    def _area_fix(self) -> list:
        """A net of a single node gets a second one (M1.d); returns the nets that
        found no room (nothing is changed then)."""
        taken = {n: net.name for net in self.nets for n in net.nodes}
        grown, cramped = [], []
        keep = {n: net.name for net in self.nets for n in net.keep}
        for net in self.nets:
            if len(net.nodes) != 1 or net.rail is not None:
                continue
            (i, t), = net.nodes
            for m in ((i, t + 1), (i, t - 1), (i + 1, t), (i - 1, t)):
                j, u = m
                if (self._allowed(m, net.name) and m not in taken and keep.get(m, net.name) == net.name
                        and all(taken.get((k, u), net.name) == net.name for k in self.g.close.get(j, ()))):
                    net.nodes.add(m)
                    taken[m] = net.name
                    grown.append((net, m))
                    break
            else:
                cramped.append(net)
        if cramped:
            for net, m in grown:
                net.nodes.discard(m)
        return cramped
