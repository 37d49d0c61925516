"""Characterisation of write-enable latches: ours (cfglat_x1, transparent while WE = 1)
and, on the same benches, the kit's sg13g2_dlhq_1 (GATE, active high) and
sg13g2_dllrq_1 (GATE_N, active low, RESET_B held inactive).

timing(): one deck per corner, one latch per (enable/D slew, load), the load on every
output (a configuration bit drives multiplexers from Q and QN alike):
the enable opens with D = 0 (Q = 0), D rises and falls while open (D -> Q arcs), the
enable closes and D moves while closed (Q must not follow), then two writes through the
enable with D settled (enable -> Q, Q rising then falling), then a write that changes
nothing. Delays 50 % to 50 %, transitions 20-80 %, energies drawn from each latch's own
VDD, pin capacitances from the charge of the D and enable sources (fastest slew,
smallest load).
constraints(): setup and hold of D to the closing enable edge (D rise and fall, over D
slew x enable slew) and the least enable pulse that writes a new value, each by
bisection below 1 ps. Criteria: setup, the latch holds the
new value after the enable closed; hold, Q never moves more than GLITCH of VDD towards
the late D and ends on the held value; pulse, the latch holds the written value.
static(): the supply current in every (enable, D, Q) state reached as operation does
(a write, D moving a few ns from the enable edge), after 1 us and after 100 us.
"""
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import REGISTRY
from ..verify.lvs import subckt_ports
from .corners import CORNERS
from .edges import duration, waveform
from .sequential import narrow
from .spice import models, render, run_with_retry, session

SETTLE = 3e-9            # s after the slowest edge before the next event
TMAX = "10p"
# Q into 1 fF: at TMAX its 20-80 % transition moved by up to 10 % from one slew to the
# next (cfglat_x1 fast: rise_transition fell with a slower edge); as the flip-flops' clock
# bench (sequential.LIGHT_TMAX), loads below LIGHT_PF run at LIGHT_TMAX
LIGHT_PF, LIGHT_TMAX = 0.005, "2p"
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294)      # enable and D slews (the flip-flops' CLK axis)
CONSTRAINT_SLEWS_NS = (0.0186, 0.174, 0.3294)
CONSTRAINT_LOAD = 5e-15
MIN_LOAD_PF = 0.001      # an output's load when only Q is loaded
RESOLUTION = 0.0009       # ns: bisection stops below 1 ps
SEED_SPAN = 0.06         # ns either side of the previous point's result
CONSTRAINT_SETTLE = 1.5e-9   # s after the last edge before Q is read
BRACKET = (-0.6, 1.0)    # ns, first bracket of a table's first search (widened when it does not hold)
MAX_SPAN = 6.0
GLITCH = 0.10            # hold: the largest move of Q towards the late D, fraction of VDD
MARGIN = 0.10            # a level within 10 % of its rail


@dataclass(frozen=True)
class LatchPins:
    cell: str
    ports: tuple
    d: str
    en: str
    en_high: bool        # transparent while the enable pin is high
    q: str
    qn: str | None
    tie_high: tuple = ()

    def when(self, en: int, d: int, q: int) -> str:
        """Liberty 'when' of a state in the cell's own pin names and polarity."""
        e = en if self.en_high else 1 - en
        return "&".join(n if b else f"!{n}" for n, b in ((self.d, d), (self.en, e), (self.q, q)))


# the kit's latches on our benches (ports read from the kit's CDL)
KIT = {"sg13g2_dlhq_1": dict(d="D", en="GATE", en_high=True, q="Q", qn=None),
       "sg13g2_dllrq_1": dict(d="D", en="GATE_N", en_high=False, q="Q", qn=None, tie_high=("RESET_B",))}


def pins_of(cell: str) -> LatchPins:
    if cell in REGISTRY:
        spec = REGISTRY[cell]
        en, d, q = spec.seq
        qn = next((o for o, _ in spec.outputs if o != q), None)
        return LatchPins(cell, tuple(subckt_ports(spec.cdl.read_text(), cell)), d, en, True, q, qn)
    from ..kit import kit_subckt
    return LatchPins(cell, tuple(subckt_ports(kit_subckt(cell), cell)), **KIT[cell])


@dataclass
class Inst:
    k: int
    en: str
    d: str
    nodes: dict
    loads: list
    meas: list = field(default_factory=list)


def _nodes(lp: LatchPins, k: int) -> dict:
    nodes = {p: f"x{k}_{p}" for p in lp.ports}
    nodes.update({p: f"vdd{k}" for p in lp.tie_high})
    nodes.update({"VDD": f"vdd{k}", "VSS": "vss", lp.d: f"d{k}", lp.en: f"en{k}", lp.q: f"q{k}"})
    if lp.qn:
        nodes[lp.qn] = f"qn{k}"
    return nodes


def _en_wave(lp: LatchPins, edges: list, v: float, digits: int = 6, start: int = 0) -> str:
    """edges [(t, slew, logical level)] from the logical level start: open = 1; the pin's
    own polarity applied."""
    lv = (lambda x: x * v) if lp.en_high else (lambda x: (1 - x) * v)
    return waveform([(t, s, lv(x)) for t, s, x in edges], lv(start), digits)


def _edge(lp: LatchPins, opening: bool) -> str:
    """Direction of the enable pin's voltage when the latch opens (or closes)."""
    return "rise" if opening == lp.en_high else "fall"


def _deck(lp, netlist, corner, insts, title, tstop, tmax=None, step="1p"):
    tmax = tmax or TMAX
    return render("latch.sp.j2", cell=lp.cell, title=title, corner=corner, models=models(corner),
                  netlist=netlist, points=insts, ports=lp.ports, step=step, tmax=tmax, tstop=f"{tstop:.6e}")


def _run_each(lp, netlist, corner, make_inst, n, title, work, log, tmax=None, step="1p") -> dict:
    """One latch per ngspice run, the runs one after another; their measures merged.
    Measured here: 42 latches in one deck took 69 s, one alone 0.4 s (every latch is
    solved at every time point any of them needs), so benches never share a deck."""
    m = {}
    for k in range(n):
        def make(shift, k=k):
            p = make_inst(k, shift)
            return _deck(lp, netlist, corner, [p], title, p.end, getattr(p, "tmax", None) or tmax, step)
        m.update(run_with_retry(make, work / f"i{k}", log))
    return m


# --- timing, energy, pin capacitance ---------------------------------------------------

def _outputs(lp):
    return [lp.q] + ([lp.qn] if lp.qn else [])


def timing(cell, netlist, corner_name, work: Path, log: list, slews=SLEWS_NS, loads=None,
           load_all: bool = True) -> dict:
    """Tables (ns, pJ) per output: D -> out and enable -> out, over slews x loads; the load
    on every output (load_all) or on Q alone, the others at 1 fF (a bench beside latches
    that have Q only)."""
    from .sequential import load_axis
    lp = pins_of(cell)
    loads = tuple(loads or load_axis(cell))
    corner = CORNERS[corner_name]
    v, h = corner.vdd, corner.vdd / 2
    step = duration(max(slews) * 1e-9) + SETTLE
    t = [step * (n + 0.5) for n in range(13)]     # t[1] .. t[12]: the events below
    eps = 0.02 * step

    points = [(i, j, s, c) for i, s in enumerate(slews) for j, c in enumerate(loads)]

    def make_inst(k, shift):
        s0 = shift * 1e-12
        i, j, s, c = points[k]
        sl = s * 1e-9
        T = [x + s0 for x in t]
        en = _en_wave(lp, [(T[1], sl, 1), (T[4], sl, 0), (T[6], sl, 1), (T[7], sl, 0),
                           (T[9], sl, 1), (T[10], sl, 0), (T[11], sl, 1), (T[12], sl, 0)], v)
        d = waveform([(T[2], sl, v), (T[3], sl, 0.0), (T[5], sl, v), (T[8], sl, 0.0)], 0.0)
        nodes = _nodes(lp, k)
        p = Inst(k, en, d, nodes, [(nodes[o], (c if load_all or o == lp.q else MIN_LOAD_PF) * 1e-12)
                                   for o in _outputs(lp)])
        op = _edge(lp, True)
        a = lambda n: T[n] - eps
        for out in _outputs(lp):
            o, tag = nodes[out], out.lower()
            up, dn = ("rise", "fall") if out == lp.q else ("fall", "rise")
            p.meas += [
                f"ddr{tag}_{k} trig v(d{k}) val={h} td={a(2)} rise=1 targ v({o}) val={h} td={a(2)} {up}=1",
                f"ddf{tag}_{k} trig v(d{k}) val={h} td={a(3)} fall=1 targ v({o}) val={h} td={a(3)} {dn}=1",
                f"der{tag}_{k} trig v(en{k}) val={h} td={a(6)} {op}=1 targ v({o}) val={h} td={a(6)} {up}=1",
                f"def{tag}_{k} trig v(en{k}) val={h} td={a(9)} {op}=1 targ v({o}) val={h} td={a(9)} {dn}=1"]
            for tt, n, e in (("tdr", 2, up), ("tdf", 3, dn), ("ter", 6, up), ("tef", 9, dn)):
                lo, hi = (0.2 * v, 0.8 * v) if e == "rise" else (0.8 * v, 0.2 * v)
                p.meas.append(f"{tt}{tag}_{k} trig v({o}) val={lo} td={a(n)} {e}=1 targ v({o}) val={hi} "
                              f"td={a(n)} {e}=1")
        # every output reached its rail before the next event; closed, D moved at t5 (rise)
        # and t8 (fall) must not reach Q
        p.meas += [f"hold0_{k} find v(q{k}) at={a(6)}", f"hold1_{k} find v(q{k}) at={a(9)}"]
        for n in (3, 4, 10, 11):
            p.meas += [f"lv{n}{o.lower()}_{k} find v({nodes[o]}) at={a(n)}" for o in _outputs(lp)]
        for tag, n0, n1 in (("edr", 2, 3), ("edf", 3, 4), ("eer", 6, 7), ("eef", 9, 10),
                            ("ecr", 7, 8), ("ecf", 10, 11), ("eio", 11, 12), ("eic", 12, 13)):
            end = a(n1) if n1 < 13 else T[12] + step - eps
            p.meas.append(f"{tag}_{k} integ i(VDD{k}) from={a(n0)} to={end}")
        if k == 0:
            p.meas += [f"qdr integ i(VD0) from={a(2)} to={a(3)}",
                       f"qdf integ i(VD0) from={a(3)} to={a(4)}",
                       f"qeo integ i(VEN0) from={a(11)} to={a(12)}",
                       f"qec integ i(VEN0) from={a(12)} to={T[12] + step - eps}"]
        p.end = t[12] + step
        if c < LIGHT_PF:   # outputs into the lightest load switch in ~25 ps: a finer step
            p.tmax = LIGHT_TMAX
        return p
    m = _run_each(lp, netlist, corner, make_inst, len(points), "D and enable to Q, energy, pin capacitance",
                  work, log)
    names = [(i, j, c) for i, j, _, c in points]
    out = {}
    keys = ("d_rise", "d_fall", "en_rise", "en_fall", "d_rise_tr", "d_fall_tr", "en_rise_tr", "en_fall_tr",
            "e_d_rise", "e_d_fall", "e_en_rise", "e_en_fall", "e_en_close_rise", "e_en_close_fall", "e_idle")
    for k, (i, j, c) in enumerate(names):
        h0, h1 = m.get(f"hold0_{k}"), m.get(f"hold1_{k}")
        for o in _outputs(lp):
            tag = o.lower()
            tab = out.setdefault(o, {x: [[None] * len(loads) for _ in slews] for x in keys})
            vals = [m.get(f"{x}{tag}_{k}") for x in ("ddr", "ddf", "der", "def", "tdr", "tdf", "ter", "tef")]
            want = {3: 1, 4: 0, 10: 0, 11: 0} if o == lp.q else {3: 0, 4: 1, 10: 1, 11: 1}
            levels = [m.get(f"lv{n}{tag}_{k}") for n in want]
            if (any(x is None for x in vals + levels) or h0 is None or h1 is None or h0 > MARGIN * v
                    or h1 < (1 - MARGIN) * v or any(abs(x - w * v) > MARGIN * v for x, w in zip(levels, want.values()))):
                raise RuntimeError(f"{cell} {corner_name} latch timing point {k} ({o}): a write or a hold failed "
                                   f"(Q before the writes {h0} V, {h1} V); see {work}/ngspice.log")
            for x, val in zip(keys[:8], vals):
                tab[x][i][j] = abs(val) * 1e9
        # energy of an edge from VDD, less what every output's load takes when it rises
        # (one output rises at each edge); stated on Q's tables
        t = out[lp.q]
        q_e = c * 1e-12 * v * v                                             # Q's load, Q rising
        qn_e = ((c if load_all else MIN_LOAD_PF) * 1e-12 * v * v) if lp.qn else 0.0   # QN's, QN rising
        e = {x: -m[f"{x}_{k}"] * v for x in ("edr", "edf", "eer", "eef", "ecr", "ecf")}
        t["e_d_rise"][i][j] = (e["edr"] - q_e) * 1e12
        t["e_d_fall"][i][j] = (e["edf"] - qn_e) * 1e12
        t["e_en_rise"][i][j] = (e["eer"] - q_e) * 1e12
        t["e_en_fall"][i][j] = (e["eef"] - qn_e) * 1e12
        t["e_en_close_rise"][i][j] = e["ecr"] * 1e12
        t["e_en_close_fall"][i][j] = e["ecf"] * 1e12
        t["e_idle"][i][j] = -(m[f"eio_{k}"] + m[f"eic_{k}"]) * v * 1e12
    k0 = 0
    return {"slews": list(slews), "loads": list(loads), "outputs": out,
            "en_idle_pj": {"open": -m[f"eio_{k0}"] * v * 1e12, "close": -m[f"eic_{k0}"] * v * 1e12},
            "pin_caps": {lp.d: {"rise": abs(m["qdr"]) / v * 1e12, "fall": abs(m["qdf"]) / v * 1e12},
                         lp.en: {"rise": abs(m["qeo" if lp.en_high else "qec"]) / v * 1e12,
                                 "fall": abs(m["qec" if lp.en_high else "qeo"]) / v * 1e12}}}


def write_energy_pj(tim: dict, q: str, i: int, j: int) -> dict:
    """Energy of one enable pulse (open and close) at table point (i, j) of output q:
    writing a new value (mean of 0 -> 1 and 1 -> 0, the load's CV^2 left out) and
    writing the value already held."""
    t = tim["outputs"][q]
    new = (t["e_en_rise"][i][j] + t["e_en_close_rise"][i][j] + t["e_en_fall"][i][j] + t["e_en_close_fall"][i][j]) / 2
    return {"new_value": new, "same_value": t["e_idle"][i][j]}


# --- setup, hold and the least write pulse ----------------------------------------------

@dataclass(frozen=True)
class Search:
    kind: str            # setup | hold | pulse
    d_rises: bool        # the new value is 1
    d_slew: float        # ns
    en_slew: float       # ns


def searches(slews=CONSTRAINT_SLEWS_NS) -> list:
    out = [Search(kind, r, ds, es) for kind in ("setup", "hold") for r in (True, False)
           for ds in slews for es in slews]
    out += [Search("pulse", r, slews[0], es) for r in (True, False) for es in slews]
    return out


def _constraint_inst(lp, corner, k, s: Search, off_ns: float, shift_s: float) -> Inst:
    """One latch, open from t = 0 (the operating point sets Q):
    setup: D = old, goes to new off before the enable closes (at t_close);
    hold: D = new, goes back to old off after the enable closes;
    pulse: D = old, the enable closes, D goes to new, then an enable pulse of width off
    (50 % to 50 %) must write it."""
    v = corner.vdd
    old, new = (0.0, v) if s.d_rises else (v, 0.0)
    es, ds = s.en_slew * 1e-9, s.d_slew * 1e-9
    edge = duration(max(CONSTRAINT_SLEWS_NS) * 1e-9)
    half_e, half_d = duration(es) / 2, duration(ds) / 2
    off = off_ns * 1e-9
    t_close = 0.3e-9 + edge + max(0.0, -off) + shift_s + (2 * edge + 0.5e-9 if s.kind == "pulse" else 0.0)
    if s.kind == "pulse":
        t_shut = 0.3e-9 + shift_s                       # the first close, before D moves
        d = waveform([(t_shut + edge, ds, new)], old, 12)
        edges = [(t_shut, es, 0), (t_close - off - half_e, es, 1), (t_close - half_e, es, 0)]
    else:
        edges = [(t_close - half_e, es, 0)]
        if s.kind == "setup":
            d = waveform([(t_close - off - half_d, ds, new)], old, 12)
        else:
            d = waveform([(t_close + off - half_d, ds, old)], new, 12)
    nodes = _nodes(lp, k)
    p = Inst(k, _en_wave(lp, edges, v, 12, start=1), d, nodes,
             [(nodes[lp.q], CONSTRAINT_LOAD)] + ([(nodes[lp.qn], CONSTRAINT_LOAD)] if lp.qn else []))
    end = t_close + max(0.0, off) + edge + CONSTRAINT_SETTLE
    worst = "min" if s.d_rises else "max"
    p.meas = [f"qe_{k} find v(q{k}) at={end:.12e}",
              f"qw_{k} {worst} v(q{k}) from={t_close:.12e} to={end:.12e}"]
    p.end = end + 0.05e-9
    return p


def _passes(m, k, s: Search, v) -> bool:
    qe, qw = m.get(f"qe_{k}"), m.get(f"qw_{k}")
    want = v if s.d_rises else 0.0
    if qe is None or abs(qe - want) > MARGIN * v:
        return False
    if s.kind == "hold":
        return qw is not None and abs(qw - want) <= GLITCH * v
    return True


def constraints(cell, netlist, corner_name, work: Path, log: list, kinds=("setup", "hold", "pulse"),
                slews=CONSTRAINT_SLEWS_NS) -> dict:
    """{"setup_rise": 3x3, "setup_fall", "hold_rise", "hold_fall" (ns, D slew x enable slew),
    "pulse_rise"/"pulse_fall": [per enable slew] (ns; never below the narrowest pulse
    whose edges do not overlap)} for the kinds asked: the least
    passing offset of each search, by bisection on one latch per run to RESOLUTION. A
    search starts around the previous point's result of its table (SEED_SPAN either side),
    the first one from BRACKET; a bracket that does not hold is widened one side at a time."""
    lp = pins_of(cell)
    corner = CORNERS[corner_name]
    v = corner.vdd
    runs = [0]

    seen = {}   # (search, offset) -> verdict: the bracket loop asks an end again after moving the other

    def passes(s, off, d):
        if (s, off) in seen:
            return seen[(s, off)]
        runs[0] += 1
        m = run_with_retry(lambda sh: _deck(lp, netlist, corner, [_constraint_inst(lp, corner, 0, s, off, sh * 1e-12)],
                                            f"{s.kind} D {'rise' if s.d_rises else 'fall'}, offset {off:.4f} ns",
                                            _constraint_inst(lp, corner, 0, s, off, sh * 1e-12).end, "50p"), d, log)
        seen[(s, off)] = _passes(m, 0, s, v)
        return seen[(s, off)]

    found, last = {}, {}
    with session():   # every probe in one ngspice process (spice.Session)
        for s in (x for x in searches(slews) if x.kind in kinds):
            d = work / f"{s.kind}_{'rise' if s.d_rises else 'fall'}_{s.d_slew}_{s.en_slew}"
            seed = last.get((s.kind, s.d_rises))
            lo, hi = (seed - SEED_SPAN, seed + SEED_SPAN) if seed is not None else BRACKET
            floor = duration(s.en_slew * 1e-9) * 1e9 if s.kind == "pulse" else None
            if floor is not None:
                # the narrowest pulse that still swings fully: its edges must not overlap
                lo, hi = max(lo, floor), max(hi, floor + SEED_SPAN)
                if passes(s, floor, d):
                    found[s] = last[(s.kind, s.d_rises)] = floor
                    continue
                lo = floor
            while (floor is None and passes(s, lo, d)) or not passes(s, hi, d):
                if hi - lo > MAX_SPAN:
                    raise RuntimeError(f"{cell} {corner_name} {s}: no pass/fail bracket in [{lo}, {hi}] ns; see {d}")
                span = hi - lo
                lo, hi = (lo - span if floor is None and passes(s, lo, d) else lo), (hi + span if not passes(s, hi, d) else hi)
                log.append(f"{cell} {corner_name} {s.kind}: widened the search to [{lo:.3f}, {hi:.3f}] ns")
            found[s] = last[(s.kind, s.d_rises)] = narrow(lambda x: passes(s, x, d), lo, hi, RESOLUTION)
    out = {"slews": list(slews), "runs": runs[0]}
    for kind in ("setup", "hold"):
        if kind in kinds:
            for r, e in ((True, "rise"), (False, "fall")):
                out[f"{kind}_{e}"] = [[found[Search(kind, r, ds, es)] for es in slews] for ds in slews]
    if "pulse" in kinds:
        for r, e in ((True, "rise"), (False, "fall")):
            out[f"pulse_{e}"] = [found[Search("pulse", r, slews[0], es)] for es in slews]
    return out


# --- static current per state -------------------------------------------------------------

STATIC_AT = (1e-6, 100e-6)      # s: the current is averaged over the last tenth before each
STATES = ((1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 0), (0, 0, 1), (0, 1, 1))   # (enable, D, Q)


def static(cell, netlist, corner_name, work: Path, log: list) -> list:
    """Supply current (nA) and power (pW) per (enable, D, Q) state after 1 us and 100 us.
    Each state is reached by operation: D goes to q 1 ns before the enable opens (2 ns),
    the enable closes at 4 ns (closed states) and D moves to its final value at 6 ns."""
    lp = pins_of(cell)
    corner = CORNERS[corner_name]
    v = corner.vdd
    s = 0.05e-9
    insts = []
    for k, (e, d, q) in enumerate(STATES):
        en = [(2e-9, s, 1)] + ([] if e else [(4e-9, s, 0)])
        dw = [(1e-9, s, q * v)] + ([(6e-9, s, d * v)] if d != q else [])
        nodes = _nodes(lp, k)
        p = Inst(k, _en_wave(lp, en, v, 12), waveform(dw, (1 - q) * v, 12), nodes,
                 [(nodes[lp.q], CONSTRAINT_LOAD)])
        for n, t in enumerate(STATIC_AT):
            p.meas.append(f"i{n}_{k} avg i(VDD{k}) from={0.9 * t:.6e} to={t:.6e}")
        p.meas.append(f"qv_{k} find v(q{k}) at={STATIC_AT[-1]:.6e}")
        insts.append(p)
    for p in insts:
        p.end = STATIC_AT[-1]
    m = _run_each(lp, netlist, corner, lambda k, sh: insts[k], len(insts), "static current per state", work, log,
                  f"{STATIC_AT[0] / 50:.3e}", "10p")
    out = []
    for k, (e, d, q) in enumerate(STATES):
        qv = m.get(f"qv_{k}")
        if qv is None or abs(qv - q * v) > MARGIN * v:
            raise RuntimeError(f"{cell} {corner_name} static: state en={e} D={d} Q={q} not held "
                               f"(Q = {qv} V); see {work}/ngspice.log")
        amps = [abs(m[f"i{n}_{k}"]) for n in range(len(STATIC_AT))]
        out.append({"en": e, "d": d, "q": q, "when": lp.when(e, d, q),
                    "na_1us": amps[0] * 1e9, "na_100us": amps[1] * 1e9, "power_pw": amps[1] * v * 1e12})
    return out


def characterise(cell, netlist, corner_name, work: Path) -> dict:
    """Timing, energy, pin capacitance and static current at one corner (the constraint
    searches run as their own jobs: constraints())."""
    log = []
    return {"cell": cell, "corner": corner_name, "kind": "latch", "log": log,
            "timing": timing(cell, netlist, corner_name, work / "timing", log),
            "static": static(cell, netlist, corner_name, work / "static", log)}
