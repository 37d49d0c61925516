"""Characterisation of edge-triggered flip-flops (ports CLK, D, Q).

Clock-to-Q: each instance is clocked three times (D = 0, 1, 0 before the edges), so
the second edge gives Q rising and the third Q falling; CLK 50 % to Q 50 %, Q
transitions 20-80 %, over CLK slew x load.
Setup and hold (rise/fall of D, over D slew x CLK slew): criterion "clock-to-Q
pushed out by PUSH_OUT (10 %) over its value with D long settled (REF_OFFSET)",
and Q reaching the captured value; found by bisection to RESOLUTION (< 1 ps). Setup is the least time from D (50 %) to CLK
(50 %) that passes; hold the least time from CLK (50 %) to D changing back that
still passes (negative when D may change before the edge).
Energy per cycle comes from the same benches; static current per state from char/static.py.
"""
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import REGISTRY
from ..verify.lvs import subckt_ports
from .corners import CORNERS
from .edges import duration, waveform
from .spice import models, render, run_with_retry, session

PUSH_OUT = 0.10
TMAX = "10p"            # largest time step
REF_OFFSET = 3.0         # ns
MAX_SPAN = 4.0           # ns, widest search
RESOLUTION = 0.001       # ns: the bracket is narrowed to 1 ps
SETTLE = 3e-9            # after the slowest edge, before the next (longer where Q had not settled)
SETTLED = 0.01           # Q this close to its rail (of VDD) at the end of an energy window
SETTLE_TRIES = (SETTLE, 4 * SETTLE)
LONG_TMAX = "20p"        # the longer period's loads are large: their Q edges are slow
# Q into the lightest load (1 fF) switches in ~25 ps: at TMAX its 20-80 % transition moved
# by up to 1.2 ps (5 %) from row to row against a 1 ps reference (tgff_x1 fast, measured),
# so the tables' rise_transition fell with a slower CLK edge. Loads below LIGHT_PF run in a
# deck of their own at LIGHT_TMAX (as characterise.py does for combinational arcs).
LIGHT_PF = 0.005
LIGHT_TMAX = "2p"
CONSTRAINT_LOAD = 5e-15  # Q load while finding setup and hold
CONSTRAINT_SETTLE = 1.5e-9
CONSTRAINT_TMAX = "50p"  # pass/fail only needs the push-out to 1 %


@dataclass
class FF:
    k: int
    load: float
    clk: str
    d: str
    nodes: dict
    meas: list = field(default_factory=list)


EXTERNAL = {}   # flip-flops not in our registry (the kit's, for comparison): name -> ports
INACTIVE_HIGH = ("RESET_B", "SET_B")   # their asynchronous controls, held inactive


def _ports(cell):
    if cell in EXTERNAL:
        return EXTERNAL[cell]
    return subckt_ports(REGISTRY[cell].cdl.read_text(), cell)


def _nodes(cell, k):
    nodes = {p: f"x{k}_{p}" for p in _ports(cell)}
    nodes.update({p: f"vdd{k}" for p in INACTIVE_HIGH})
    nodes.update({"VDD": f"vdd{k}", "VSS": "vss", "CLK": f"clk{k}", "D": f"d{k}", "Q": f"q{k}"})
    return nodes


def _deck(cell, netlist, corner, points, title, tstop, tmax=TMAX):
    return render("seq.sp.j2", cell=cell, title=title, corner=corner, models=models(corner),
                  netlist=netlist, points=points, ports=_ports(cell), step="1p",
                  tmax=tmax, tstop=f"{tstop:.4e}")


# The kit's first four slews: the tables and constraints are characterised to 0.33 ns (an
# issue-5 tspc15_x1 no longer captured with a 0.64 ns CLK edge at slow). The CLK pin's
# max_transition is measured per cell and corner since issue 15 (char/pulse.py: the widest
# CLK edge it captures with, up to the kit's 2.5074 ns), and the clock-to-Q tables get one
# more row at it (stages.pulse); D keeps 0.3294 ns.
CLK_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294)
CONSTRAINT_SLEWS_NS = (0.0186, 0.174, 0.3294)             # D slew x CLK slew


def clk_slews(cell) -> tuple:
    """The CLK slews a flip-flop is characterised over: the library's, up to its limit."""
    lim = REGISTRY[cell].max_clk_slew_ns if cell in REGISTRY else None
    return tuple(s for s in CLK_SLEWS_NS if lim is None or s <= lim)


def load_axis(cell) -> tuple:
    from .tables import LOADS_PF
    lim = REGISTRY[cell].max_load_pf if cell in REGISTRY else None
    return tuple(c for c in LOADS_PF if lim is None or c <= lim)


def constraint_slews(cell) -> tuple:
    """First, middle and last of the cell's CLK slews (the library's CONSTRAINT_SLEWS_NS
    when it has no limit)."""
    a = clk_slews(cell)
    return (a[0], a[len(a) // 2], a[-1])


def clock_bench(cell, netlist, corner_name, work, log, slews=None, loads=None) -> dict:
    """Four CLK edges per instance: D = 0 (edge 1 sets Q = 0), D rises after CLK falls
    before edge 2 (Q rises), falls before edge 3 (Q falls), stays 0 for edge 4 (idle).
    Returns clock-to-Q tables (ns), energies (pJ) and pin capacitances (pF)."""
    slews = slews or clk_slews(cell)
    loads = loads or load_axis(cell)
    corner = CORNERS[corner_name]
    v = corner.vdd
    d_slew = CONSTRAINT_SLEWS_NS[0] * 1e-9

    def make(shift, i, s, settle, js):
        """One CLK slew row: a deck of one instance per load (those in js), its period
        from its slew and the settle time."""
        pts = []
        period = 2 * (duration(s * 1e-9) + settle)
        eps = 0.02 * period
        for j in js:
            c = loads[j]
            k = i * len(loads) + j
            t = [period * (n + 0.5) + shift * 1e-12 for n in range(4)]       # CLK rising edges
            clk = waveform([(t[n] + dt, s * 1e-9, lvl) for n in range(4)
                            for dt, lvl in ((0, v), (period / 2, 0.0))], 0.0)
            # D moves just after CLK has fallen, so it is settled almost half a period before
            # the next rising edge (a single-phase cell's setup can be ~2 ns at slow)
            d = waveform([(t[0] + period / 2 + 3 * eps, d_slew, v), (t[1] + period / 2 + 3 * eps, d_slew, 0.0)], 0.0)
            p = FF(k, c * 1e-12, clk, d, _nodes(cell, k))
            h = v / 2
            # Q's start-up state is unknown: every Q measure starts after edge 1 (td)
            a2, a3 = t[1] - eps, t[2] - eps
            p.meas = [f"dr_{k} trig v(clk{k}) val={h} td={a2} rise=1 targ v(q{k}) val={h} td={a2} rise=1",
                      f"df_{k} trig v(clk{k}) val={h} td={a3} rise=1 targ v(q{k}) val={h} td={a3} fall=1",
                      f"tr_{k} trig v(q{k}) val={0.2 * v} td={a2} rise=1 targ v(q{k}) val={0.8 * v} td={a2} rise=1",
                      f"tf_{k} trig v(q{k}) val={0.8 * v} td={a3} fall=1 targ v(q{k}) val={0.2 * v} td={a3} fall=1",
                      f"q1_{k} find v(q{k}) at={t[1] - eps}",
                      f"qs2_{k} find v(q{k}) at={t[1] + period / 2 - eps}",
                      f"qs3_{k} find v(q{k}) at={t[2] + period / 2 - eps}",
                      f"eqr_{k} integ i(VDD{k}) from={t[1] - eps} to={t[1] + period / 2 - eps}",
                      f"eqf_{k} integ i(VDD{k}) from={t[2] - eps} to={t[2] + period / 2 - eps}",
                      f"eir_{k} integ i(VDD{k}) from={t[3] - eps} to={t[3] + period / 2 - eps}",
                      f"eif_{k} integ i(VDD{k}) from={t[3] + period / 2 - eps} to={t[3] + period - eps}",
                      f"ecyc_{k} integ i(VDD{k}) from={t[3] - eps} to={t[3] + period - eps}"]
            if k == 0:
                p.meas += [f"qclkr integ i(VCLK0) from={t[1] - eps} to={t[1] + period / 2 - eps}",
                           f"qclkf integ i(VCLK0) from={t[1] + period / 2 - eps} to={t[1] + period / 2 + 2 * eps}",
                           f"qdr integ i(VD0) from={t[0] + period / 2 + 2 * eps} to={t[1] - eps}",
                           f"qdf integ i(VD0) from={t[1] + period / 2 + 2 * eps} to={t[2] - eps}"]
            pts.append(p)
        light = all(loads[j] < LIGHT_PF for j in js)
        return _deck(cell, netlist, corner, pts, "clock to Q, energy, pin capacitance", 4.6 * period,
                     LIGHT_TMAX if light else TMAX if settle == SETTLE else LONG_TMAX)
    m = {}
    _clock_rows(make, slews, loads, v, cell, corner_name, work, log, m)
    return _clock_tables(m, slews, loads, v, cell, corner_name, work)


def _clock_rows(make, slews, loads, v, cell, corner_name, work, log, m):
    light = [j for j in range(len(loads)) if loads[j] < LIGHT_PF]
    groups = [g for g in (light, [j for j in range(len(loads)) if j not in light]) if g]
    for i, s in enumerate(slews):   # a row per deck: instances in one deck share every time step
        for g, group in enumerate(groups):   # the light loads at the fine step, the rest coarser
            js = list(group)
            for n, settle in enumerate(SETTLE_TRIES):   # Q must settle within each energy window
                r = run_with_retry(lambda shift: make(shift, i, s, settle, js), work / f"slew{i}_{n}" if g else
                                   work / f"slew{i}_light_{n}", log)
                m.update(r)
                js = [j for j in js if r.get(f"qs2_{i * len(loads) + j}") is not None and (
                    abs(r[f"qs2_{i * len(loads) + j}"] - v) > SETTLED * v or abs(r[f"qs3_{i * len(loads) + j}"]) > SETTLED * v)]
                if not js:
                    break
                if n + 1 == len(SETTLE_TRIES):
                    raise RuntimeError(f"{cell} {corner_name} clock bench slew {s} ns: Q not settled at loads "
                                       f"{[loads[j] for j in js]} pF after {settle * 1e9:.0f} ns; see {work}")
                log.append(f"{cell} {corner_name} clock bench slew {s} ns: Q not settled at loads "
                           f"{[loads[j] for j in js]} pF; again with a longer period")


def _clock_tables(m, slews, loads, v, cell, corner_name, work) -> dict:
    out = {t: [[None] * len(loads) for _ in slews] for t in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    for i in range(len(slews)):
        for j in range(len(loads)):
            k = i * len(loads) + j
            vals = [m.get(f"{x}_{k}") for x in ("dr", "df", "tr", "tf", "eqr", "eqf", "eir")]
            if any(x is None for x in vals) or m.get(f"q1_{k}") is None or m[f"q1_{k}"] > 0.2 * v:
                raise RuntimeError(f"{cell} {corner_name} clock-to-Q point {k}: Q did not capture "
                                   f"0,1,0; see {work}/slew{i}_*/ngspice.log")
            for t, x in zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), vals):
                out[t][i][j] = abs(x) * 1e9
            idle_rise = -vals[6] * v
            load = loads[j] * 1e-12
            swing = m[f"qs2_{k}"] - m[f"q1_{k}"]      # what the supply gave the load: C V swing
            out["rise_power"][i][j] = (-vals[4] * v - idle_rise - load * v * swing) * 1e12
            out["fall_power"][i][j] = (-vals[5] * v - idle_rise) * 1e12
    return {"slews": list(slews), "loads": list(loads), **out,
            "clk_power_idle": {"rise": -m["eir_0"] * v * 1e12, "fall": -m["eif_0"] * v * 1e12},
            "cycle_energy_idle_pj": -m["ecyc_0"] * v * 1e12,
            "pin_caps": {"CLK": {"rise": abs(m["qclkr"]) / v * 1e12, "fall": abs(m["qclkf"]) / v * 1e12},
                         "D": {"rise": abs(m["qdr"]) / v * 1e12, "fall": abs(m["qdf"]) / v * 1e12}}}


def constraint_table(cell, netlist, corner_name, work, log, kind, d_rises) -> list:
    """One setup or hold table (ns) over constraint_slews (D) x constraint_slews (CLK).
    Each point's search starts from a narrow bracket around the value its neighbours
    predict (the table is smooth), widened until it holds: fewer runs, the same
    criterion and resolution."""
    axis = constraint_slews(cell)
    t = [[None] * len(axis) for _ in axis]
    refs = {}    # clock-to-Q with D long settled depends on the CLK slew only: once per column
    with session():   # every probe of the table in one ngspice process (spice.Session)
        _fill(t, axis, cell, netlist, corner_name, work, log, kind, d_rises, refs)
    return t


def _fill(t, axis, cell, netlist, corner_name, work, log, kind, d_rises, refs):
    for i, ds in enumerate(axis):
        for j, cs in enumerate(axis):
            if i and j:
                hint = t[i][j - 1] + t[i - 1][j] - t[i - 1][j - 1]
            elif j >= 2:
                hint = 2 * t[i][j - 1] - t[i][j - 2]
            else:
                hint = t[i][j - 1] if j else (t[i - 1][j] if i else None)
            t[i][j] = constraint(cell, netlist, corner_name, work / f"{i}_{j}", log, kind, d_rises, ds, cs, hint=hint,
                                 refs=refs)


def _constraint_deck(cell, netlist, corner, kind, d_rises, d_slew, clk_slew, offsets, shift):
    """Instances with D changing at CLK edge - offset (setup) or CLK edge + offset (hold).
    Setup: D goes to the new value offset before the edge (was the old value long before).
    Hold: D was the new value long before; it goes back offset after the edge."""
    v = corner.vdd
    base = duration(clk_slew * 1e-9) + CONSTRAINT_SETTLE
    t_init = base + shift * 1e-12                         # edge 1 sets Q to the old value
    t_edge = 2 * base + 2e-9 + shift * 1e-12              # edge 2 (its 50 % point) captures
    old, new = (0.0, v) if d_rises else (v, 0.0)
    pts = []
    for k, off in enumerate(offsets):
        clk = waveform([(t_init, clk_slew * 1e-9, v), (t_init + base / 2, clk_slew * 1e-9, 0.0),
                        (t_edge - duration(clk_slew * 1e-9) / 2, clk_slew * 1e-9, v)], 0.0)
        half_d = duration(d_slew * 1e-9) / 2
        if kind == "setup":
            d = waveform([(t_edge - off * 1e-9 - half_d, d_slew * 1e-9, new)], old)
        else:
            d = waveform([(t_init + base / 2, d_slew * 1e-9, new),
                          (t_edge + off * 1e-9 - half_d, d_slew * 1e-9, old)], old)
        p = FF(k, CONSTRAINT_LOAD, clk, d, _nodes(cell, k))
        h = v / 2
        edge = "rise" if d_rises else "fall"
        a = t_edge - duration(clk_slew * 1e-9)
        p.meas = [f"cq_{k} trig v(clk{k}) val={h} td={a} rise=1 targ v(q{k}) val={h} td={a} {edge}=1",
                  f"qe_{k} find v(q{k}) at={t_edge + base - 0.1e-9}"]
        pts.append(p)
    tstop = t_edge + base
    return _deck(cell, netlist, corner, pts, f"{kind} D {'rise' if d_rises else 'fall'}", tstop,
                 CONSTRAINT_TMAX), tstop


HINT_SPAN = 0.02   # ns: the first bracket around a predicted value


def narrow(passes, lo: float, hi: float, resolution: float) -> float:
    """Bisect a bracket whose hi end passes and lo end fails until it is resolution wide;
    the passing end. Used where the pass/fail verdict has no smooth margin to interpolate
    on (clear recovery/removal, latch constraints, least pulses)."""
    while hi - lo > resolution:
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


def constraint(cell, netlist, corner_name, work, log, kind, d_rises, d_slew, clk_slew,
               lo=-0.4, hi=0.6, hint=None, refs=None) -> float:
    """Setup or hold time (ns) at one (D slew, CLK slew): the least offset that passes
    (Q captures and clock-to-Q is pushed out at most PUSH_OUT), to RESOLUTION.

    The search brackets the pass/fail boundary (from a hint when given), then narrows it
    on the clock-to-Q margin g(offset) = cq - (1 + PUSH_OUT) * ref, which is smooth on the
    passing side: false position between two ends that both captured (Illinois, so both
    ends move), a secant through the two passing points nearest the boundary while the
    failing end did not capture at all, bisection when neither lands inside the bracket.
    Each run holds one flip-flop: flip-flops whose D edges fall at different times in one
    deck share every time step, and three cost five times one (measured). refs caches the
    settled clock-to-Q per CLK slew across a table."""
    corner = CORNERS[corner_name]
    v = corner.vdd
    want = v if d_rises else 0.0
    runs = [0]
    if hint is not None:
        lo, hi = hint - HINT_SPAN / 2, hint + HINT_SPAN / 2

    def run(offsets):
        runs[0] += 1
        return run_with_retry(lambda s: _constraint_deck(cell, netlist, corner, kind, d_rises, d_slew,
                                                         clk_slew, offsets, s)[0], work / f"r{runs[0]}", log)
    refs = {} if refs is None else refs
    if clk_slew not in refs:
        refs[clk_slew] = run([REF_OFFSET]).get("cq_0")
    ref = refs[clk_slew]
    if ref is None:
        raise RuntimeError(f"{cell} {corner_name} {kind}: no capture even with D settled; see {work}")
    limit = (1 + PUSH_OUT) * ref

    def margin(m, k):
        """cq - limit (<= 0 passes); None where Q did not capture at all."""
        cq, qe = m.get(f"cq_{k}"), m.get(f"qe_{k}")
        if cq is None or qe is None or abs(qe - want) >= 0.2 * v:
            return None
        return cq - limit

    def passes(g):
        return g is not None and g <= 0
    glo, ghi = margin(run([lo]), 0), margin(run([hi]), 0)
    seen = [(lo, glo), (hi, ghi)]
    step = hi - lo
    while passes(glo) or not passes(ghi):       # widen the failing side until lo fails and hi passes
        if hi - lo > MAX_SPAN:
            raise RuntimeError(f"{cell} {corner_name} {kind}: no pass/fail bracket in [{lo}, {hi}] ns")
        step *= 2
        # one side at a time: moving both would jump past a setup of ~2 ns onto the edge before
        if passes(glo):
            hi, ghi, lo = lo, glo, lo - step
            glo = margin(run([lo]), 0)
            seen.append((lo, glo))
        else:
            lo, glo, hi = hi, ghi, hi + step
            ghi = margin(run([hi]), 0)
            seen.append((hi, ghi))
        if hint is None or step > 4 * HINT_SPAN:
            log.append(f"{cell} {corner_name} {kind}: widened the search to [{lo:.2f}, {hi:.2f}] ns")
    kept, wlo, whi = None, glo, ghi               # Illinois: the end kept last, the ends' weights
    while hi - lo > RESOLUTION:
        x = None
        if wlo is not None:
            x = hi - whi * (hi - lo) / (whi - wlo)
        else:
            ok = sorted((p for p in seen if passes(p[1]) and lo < p[0] <= hi), key=lambda p: p[0])[:2]
            if len(ok) == 2 and ok[1][1] != ok[0][1]:
                (x1, g1), (x2, g2) = ok
                x = x1 - g1 * (x2 - x1) / (g2 - g1)
        guard = max(RESOLUTION / 4, 0.02 * (hi - lo))
        if x is None or not lo + guard <= x <= hi - guard:
            x = min(max(x, lo + guard), hi - guard) if x is not None and lo < x < hi else (lo + hi) / 2
        g = margin(run([x]), 0)
        seen.append((x, g))
        if passes(g):
            hi, whi = x, g
            if kept == "lo" and wlo is not None:
                wlo /= 2
            kept = "lo"
        else:
            lo, wlo = x, g
            if kept == "hi":
                whi /= 2
            kept = "hi"
    return hi


CYCLE_PERIOD = 4e-9     # 250 MHz
CYCLES = 8
CYCLE_LOAD = 5e-15


def energy_per_cycle(cell, netlist, corner_name, work, log) -> dict:
    """Energy from VDD per clock cycle (pJ) at 250 MHz with Q loaded by CYCLE_LOAD:
    D idle (always 0) and D with activity 0.5 (it changes before every second edge)."""
    corner = CORNERS[corner_name]
    v = corner.vdd
    s = 0.05e-9
    pts = []
    for k, active in enumerate((False, True)):
        edges = [(CYCLE_PERIOD * (n + 1), s, lvl) for n in range(CYCLES + 1)
                 for lvl in (v,)] + [(CYCLE_PERIOD * (n + 1.5), s, 0.0) for n in range(CYCLES + 1)]
        clk = waveform(sorted(edges), 0.0)
        d_edges = [(CYCLE_PERIOD * (n + 1.75), s, v * (((n + 1) // 2) % 2)) for n in range(CYCLES + 1)
                   if active and n % 2 == 1]
        p = FF(k, CYCLE_LOAD, clk, waveform(d_edges, 0.0), _nodes(cell, k))
        p.meas = [f"e_{k} integ i(VDD{k}) from={CYCLE_PERIOD * 1.9} to={CYCLE_PERIOD * (CYCLES + 1.9)}"]
        pts.append(p)
    m = run_with_retry(lambda sh: _deck(cell, netlist, corner, pts, "energy per cycle", CYCLE_PERIOD * (CYCLES + 2.5),
                                        "20p"), work, log)
    return {"idle_pj": -m["e_0"] * v / CYCLES * 1e12, "active_0p5_pj": -m["e_1"] * v / CYCLES * 1e12}
