"""Characterisation of a flip-flop's asynchronous active-low clear (RESET_B).

clear_bench: the clear arc RESET_B falling -> Q falling (50 % to 50 %, Q 20-80 %), over
RESET_B slew x load, with Q = 1 stored and CLK low: the slave holds and only the reset
pull-up of s acts (measured on tgffr_x1 at typ over the 4 x 5 table: with CLK high,
TG2 also brings mb = 1 and the arc is 2-12 % faster at every point, so CLK low is the
table). The same run gives the RESET_B pin capacitance (charge drawn from its source
over each edge / VDD) and the internal energy of the arc.
recovery / removal (RESET_B rising against the CLK rising edge, D = 1, Q = 0 before):
recovery is the least time from RESET_B (50 %) to CLK (50 %) for which the edge still
captures with clock-to-Q pushed out by at most PUSH_OUT over RESET_B released long
before; removal the least time from CLK (50 %) to RESET_B (50 %) for which the edge
captures nothing (Q stays below 20 % VDD). Both over RESET_B slew x CLK slew; at each
point a bisection to RESOLUTION, one flip-flop per probe (instances in one deck share
every time step: measured here, 63 flip-flops in one deck ran 30x longer than 9), every
probe of a table in one ngspice process (spice.Session), each search starting from a
narrow bracket around its neighbour's result (the table is smooth), widened until it holds.
clear_leakage: leakage in the clear states (RESET_B = 0, every CLK and D, Q = 0).
"""
from dataclasses import dataclass, field

from ..cells import REGISTRY
from .corners import CORNERS
from .edges import duration, waveform
from .sequential import (LIGHT_PF, LIGHT_TMAX, PUSH_OUT, REF_OFFSET, _ports, clk_slews, constraint_slews, load_axis,
                         narrow)
from .spice import models, render, run_with_retry, session

SETTLE = 1.5e-9          # after the slowest edge, before the next event
# the clear states are forced (RESET_B low drives Q and every inner node): nothing floats,
# so their leakage settles in a short hold, averaged over its last stretch
LEAK_HOLD = 300e-9
LEAK_AVG = 50e-9
CAPTURE = 4.5e-9         # clear bench: Q = 1 captured into the largest load (slow) before CLK falls
CLEARED = 3.5e-9         # and Q cleared into it before RESET_B rises again
LOAD = 5e-15             # Q load while finding recovery and removal
HINT_SPAN = 0.02         # ns: the first bracket around the neighbour's result
MAX_SPAN = 4.0           # ns, widest search
RESOLUTION = 0.002       # ns: recovery/removal to 2 ps
TMAX = "50p"             # pass/fail needs the push-out to 1 %
ARC_TMAX = "10p"
LOW = 0.2                # removal: Q must stay below this fraction of VDD


@dataclass
class Inst:
    k: int
    load: float
    clk: str
    d: str
    rb: str
    nodes: dict
    meas: list = field(default_factory=list)


def clear_pin(cell) -> str:
    return REGISTRY[cell].clear if cell in REGISTRY else "RESET_B"


def _nodes(cell, k):
    nodes = {p: f"x{k}_{p}" for p in _ports(cell)}
    nodes.update({"VDD": f"vdd{k}", "VSS": "vss", "CLK": f"clk{k}", "D": f"d{k}", "Q": f"q{k}",
                  clear_pin(cell): f"rb{k}"})
    return nodes


def _deck(cell, netlist, corner, points, title, tstop, tmax):
    return render("clear.sp.j2", cell=cell, title=title, corner=corner, models=models(corner),
                  netlist=netlist, points=points, ports=_ports(cell), step="1p", tmax=tmax,
                  tstop=f"{tstop:.4e}")


def clear_bench(cell, netlist, corner_name, work, log, slews=None, loads=None) -> dict:
    """RESET_B -> Q clear arc tables (ns, pJ) and RESET_B pin capacitance (pF)."""
    slews = slews or clk_slews(cell)
    loads = loads or load_axis(cell)
    corner = CORNERS[corner_name]
    v, h = corner.vdd, corner.vdd / 2
    ck = 0.05e-9
    span = duration(max(slews) * 1e-9)
    t_clk = 0.3e-9                          # CLK rises: captures D = 1, Q = 1
    t_low = t_clk + CAPTURE                 # CLK falls: the slave holds
    t_rb = t_low + 0.5e-9                   # RESET_B starts falling
    t_up = t_rb + span + CLEARED            # RESET_B rises again
    tstop = t_up + span + 0.5e-9

    def make(shift, js):
        pts = []
        s0 = shift * 1e-12
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                if j not in js:
                    continue
                k = i * len(loads) + j
                clk = waveform([(t_clk + s0, ck, v), (t_low + s0, ck, 0.0)], 0.0)
                rb = waveform([(t_rb + s0, s * 1e-9, 0.0), (t_up + s0, s * 1e-9, v)], v)
                p = Inst(k, c * 1e-12, clk, waveform([], v), rb, _nodes(cell, k))
                a = t_rb - 0.01e-9
                p.meas = [f"cf_{k} trig v(rb{k}) val={h} td={a} fall=1 targ v(q{k}) val={h} td={a} fall=1",
                          f"tf_{k} trig v(q{k}) val={0.8 * v} td={a} fall=1 targ v(q{k}) val={0.2 * v} td={a} fall=1",
                          f"q1_{k} find v(q{k}) at={a}",
                          f"q0_{k} find v(q{k}) at={t_up}",
                          f"ef_{k} integ i(VDD{k}) from={a} to={t_up}"]
                if k == 0:
                    p.meas += [f"qrbf integ i(VRB0) from={a} to={t_up}",
                               f"qrbr integ i(VRB0) from={t_up} to={tstop}"]
                pts.append(p)
        light = all(loads[j] < LIGHT_PF for j in js)
        return _deck(cell, netlist, corner, pts, "clear arc RESET_B -> Q, RESET_B capacitance", tstop,
                     LIGHT_TMAX if light else ARC_TMAX)
    # the lightest loads at a fine step in a deck of their own (as sequential.LIGHT_TMAX)
    light = [j for j in range(len(loads)) if loads[j] < LIGHT_PF]
    m = {}
    for g, js in enumerate(x for x in (light, [j for j in range(len(loads)) if j not in light]) if x):
        m.update(run_with_retry(lambda sh: make(sh, js), work / f"g{g}", log))
    out = {t: [[None] * len(loads) for _ in slews] for t in ("cell_fall", "fall_transition", "fall_power")}
    for i in range(len(slews)):
        for j in range(len(loads)):
            k = i * len(loads) + j
            if (any(m.get(f"{x}_{k}") is None for x in ("cf", "tf", "ef", "q1", "q0"))
                    or m[f"q1_{k}"] < 0.95 * v or m[f"q0_{k}"] > 0.1 * v):
                raise RuntimeError(f"{cell} {corner_name} clear arc point {k}: Q did not hold 1 and then "
                                   f"clear; see {work}/g*/ngspice.log")
            out["cell_fall"][i][j] = m[f"cf_{k}"] * 1e9
            out["fall_transition"][i][j] = m[f"tf_{k}"] * 1e9
            # Q falls: its load discharges into VSS, so all VDD energy is internal
            out["fall_power"][i][j] = -m[f"ef_{k}"] * v * 1e12
    return {"pin": clear_pin(cell), "slews": list(slews), "loads": list(loads), **out,
            "pin_cap": {"rise": abs(m["qrbr"]) / v * 1e12, "fall": abs(m["qrbf"]) / v * 1e12}}


def _constraint_deck(cell, netlist, corner, kind, rb_slew, clk_slew, offsets, shift):
    """D = 1 throughout, RESET_B low from t = 0 (Q = 0), one CLK edge (50 % at t_edge);
    RESET_B rises (50 %) offset ns before it (recovery) or after it (removal), one
    instance per offset."""
    v, h = corner.vdd, corner.vdd / 2
    rs, cs = rb_slew * 1e-9, clk_slew * 1e-9
    far = max(abs(o) for o in offsets) * 1e-9
    t_edge = max(duration(rs), duration(cs)) + far + SETTLE / 3 + shift * 1e-12
    tstop = t_edge + far + duration(rs) + SETTLE
    pts = []
    for k, off in enumerate(offsets):
        t_rb = t_edge - off * 1e-9 if kind == "recovery" else t_edge + off * 1e-9
        clk = waveform([(t_edge - duration(cs) / 2, cs, v)], 0.0)
        rb = waveform([(t_rb - duration(rs) / 2, rs, v)], 0.0)
        p = Inst(k, LOAD, clk, waveform([], v), rb, _nodes(cell, k))
        a = t_edge - duration(cs)
        if kind == "recovery":
            p.meas = [f"cq_{k} trig v(clk{k}) val={h} td={a} rise=1 targ v(q{k}) val={h} td={a} rise=1",
                      f"qe_{k} find v(q{k}) at={tstop - 0.05e-9}"]
        else:
            p.meas = [f"qm_{k} max v(q{k}) from={a} to={tstop}"]
        pts.append(p)
    return _deck(cell, netlist, corner, pts, f"{kind} of RESET_B to CLK", tstop, TMAX)


def constraint_tables(cell, netlist, corner_name, work, log, kind, axis=None) -> list:
    """One recovery or removal table (ns) over axis (RESET_B slew) x axis (CLK slew),
    constraint_slews of the cell by default."""
    axis = axis or constraint_slews(cell)
    t = [[None] * len(axis) for _ in axis]
    with session():   # every probe of the table in one ngspice process (spice.Session)
        for i, rs in enumerate(axis):
            for j, cs in enumerate(axis):
                hint = t[i][j - 1] if j else (t[i - 1][j] if i else None)
                t[i][j] = constraint(cell, netlist, corner_name, work / f"{i}_{j}", log, kind, rs, cs, hint=hint)
    return t


def constraint(cell, netlist, corner_name, work, log, kind, rb_slew, clk_slew, lo=-0.2, hi=0.3, hint=None) -> float:
    """Recovery or removal (ns) at one (RESET_B slew, CLK slew): the least offset that
    passes, by bisection to RESOLUTION, one flip-flop per probe; from [hint +- HINT_SPAN / 2]
    when a hint is given."""
    corner = CORNERS[corner_name]
    v = corner.vdd
    runs = [0]
    if hint is not None:
        lo, hi = hint - HINT_SPAN / 2, hint + HINT_SPAN / 2

    def run(offsets):
        runs[0] += 1
        return run_with_retry(lambda s: _constraint_deck(cell, netlist, corner, kind, rb_slew, clk_slew, offsets, s),
                              work / f"r{runs[0]}", log)
    ref = None
    if kind == "recovery":   # clock-to-Q with RESET_B released long before
        m = run([REF_OFFSET])
        ref = m.get("cq_0")
        if ref is None:
            raise RuntimeError(f"{cell} {corner_name} recovery: no capture even with RESET_B long released; see {work}")

    def passes(x):
        m = run([x])
        if kind == "recovery":
            cq, qe = m.get("cq_0"), m.get("qe_0")
            return cq is not None and qe is not None and qe > (1 - LOW) * v and cq <= (1 + PUSH_OUT) * ref
        qm = m.get("qm_0")
        return qm is not None and qm < LOW * v
    plo, phi = passes(lo), passes(hi)
    while plo or not phi:   # widen the failing side, one side at a time, until lo fails and hi passes
        if hi - lo > MAX_SPAN:
            raise RuntimeError(f"{cell} {corner_name} {kind}: no pass/fail bracket in [{lo}, {hi}] ns")
        span = hi - lo
        if plo:
            hi, phi, lo = lo, plo, lo - 2 * span
            plo = passes(lo)
        else:
            lo, plo, hi = hi, phi, hi + 2 * span
            phi = passes(hi)
        if hint is None or span > 2 * HINT_SPAN:
            log.append(f"{cell} {corner_name} {kind}: widened the search to [{lo:.2f}, {hi:.2f}] ns")
    return round(narrow(passes, lo, hi, RESOLUTION), 6)


def clear_leakage(cell, netlist, corner_name, work, log) -> list:
    """Leakage (pW) with RESET_B = 0 in every (CLK, D) state (Q = 0)."""
    corner = CORNERS[corner_name]
    v = corner.vdd
    pin = clear_pin(cell)
    pts, names = [], []
    for k, (clk, d) in enumerate((c, d) for c in (0, 1) for d in (0, 1)):
        p = Inst(k, LOAD, waveform([], clk * v), waveform([], d * v), waveform([], 0.0), _nodes(cell, k))
        p.meas = [f"ileak_{k} avg i(VDD{k}) from={LEAK_HOLD - LEAK_AVG} to={LEAK_HOLD}",
                  f"qv_{k} find v(q{k}) at={LEAK_HOLD}"]
        pts.append(p)
        names.append("&".join(n if b else f"!{n}" for n, b in (("CLK", clk), ("D", d), (pin, 0), ("Q", 0))))
    m = run_with_retry(lambda s: _deck(cell, netlist, corner, pts, "leakage in clear", LEAK_HOLD, "1n"), work, log)
    out = []
    for k, name in enumerate(names):
        if m.get(f"qv_{k}") is None or m[f"qv_{k}"] > 0.1 * v:
            raise RuntimeError(f"{cell} {corner_name} clear leakage: Q not 0 in {name}; see {work}/ngspice.log")
        out.append({"when": name, "power_pw": abs(m[f"ileak_{k}"]) * v * 1e12})
    return out


def with_clear(leak: list, clear_leak: list, pin: str) -> list:
    """The (CLK, D, Q) states measured with the clear released (pin = 1), named so,
    followed by the clear states."""
    out = [dict(l, when=l["when"].replace(" & Q", f" & {pin} & Q").replace(" & !Q", f" & {pin} & !Q"))
           for l in leak]
    return out + [dict(l, when=l["when"].replace("&", " & ")) for l in clear_leak]
