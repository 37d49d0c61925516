"""Clock limits of a flip-flop, measured after extraction: the widest CLK edge it still
captures with (the clock pin's max_transition), the narrowest CLK high and low pulse
(min_pulse_width) and, for a flip-flop with an asynchronous clear, the narrowest clear
pulse. One job per (flip-flop, corner), every probe in one ngspice process (spice.Session),
one flip-flop per probe (as the constraint benches: instances in one deck share every
time step).

max_transition (max_clk_slew): eight CLK edges, every one with the probed 20-80 % slew
(tanh edges, char/edges.py), each phase the whole edge plus MT_SETTLE; D (18.6 ps edges)
toggles in the middle of each high phase, so four rising edges capture 0, 1, 0, 1 and in
every phase D differs from Q (the master holds the other value while the slave holds Q,
and the high phase must not pass D). Q (LOAD_MT, a table load) is read just before every
edge and at the end; it passes when every reading is within MARGIN of its rail. The search
probes the kit's widest slew (KIT_MAX_SLEW_NS) first; below it, bisection in log slew
between the widest characterised CLK slew (which must pass) and the first failure, to
SLEW_RESOLUTION (relative), then every kit index slew between the widest characterised
slew and the bound is probed too (a failure there lowers the bound: the search never
assumes pass/fail is monotone beyond what it ran). The same run gives clock-to-Q (CLK 50 %
to Q 50 %, Q rising and falling) at the bound, compared with what the Liberty table
extrapolates there (the clock tables stop at the characterised slews).

min_pulse_width: a flip-flop whose Q was set by a full clock edge gets one CLK pulse of
width w (50 % to 50 %, both edges of the probed slew) that must capture D = 1, then, D
back at 0, a second that must capture 0 (one probe, both values). High pulse (Liberty
rise_constraint): CLK low before and after, D settled REF_OFFSET before the pulse. Low
pulse (fall_constraint): CLK high before and after, D changed while CLK was high, so the
master must take D within the low pulse. Pass: Q within MARGIN of the captured value
PULSE_SETTLE after each pulse and at the end. The least passing w by bisection to
PULSE_RESOLUTION; never below the narrowest pulse whose edges do not overlap (the edge's
whole duration, as the latch's write pulse in char/latch.py): where that floor already
passes it is the value.

Clear pulse (RESET_B low, Liberty fall_constraint related to itself): Q = 1 stored with
CLK high, a RESET_B pulse, then Q = 1 captured again and the clock low, a second RESET_B
pulse; Q must be 0 after each (one probe, both clock phases; D = 1 throughout, so the
master would restore 1 if the pulse did not clear it).
"""
import math
from pathlib import Path

from .clear import Inst as ClearInst, _deck as clear_deck, _nodes as clear_nodes
from .corners import CORNERS
from .edges import duration, waveform
from .sequential import FF, REF_OFFSET, _deck, _nodes, clk_slews, constraint_slews, narrow
from .spice import run_with_retry, session
from .tables import LOADS_PF, SLEWS_NS

KIT_MAX_SLEW_NS = SLEWS_NS[-1]      # 2.5074 ns: the kit's sg13g2_stdcell CLK max_transition
KIT_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)   # the kit's 7-point index
SLEW_RESOLUTION = 0.02              # relative: the bound is bracketed to 2 %
MT_SETTLE = 2.0e-9                  # s of steady clock in each phase after its edge
LOAD_MT = LOADS_PF[1] * 1e-12       # Q load of the max-transition bench (a table load)
D_SLEW = 0.0186e-9
MARGIN = 0.10                       # a reading within 10 % of VDD of its rail
MT_TMAX = "50p"
PULSE_LOAD = 5e-15                  # Q load while finding pulse widths (as setup/hold)
PULSE_SETTLE = 1.5e-9               # after a pulse, before Q is read
PULSE_RESOLUTION = 0.001            # ns: the bracket is narrowed to 1 ps
PULSE_SPAN = 0.1                    # ns: first bracket above the floor, doubled until it holds
PULSE_MAX = 6.0                     # ns above the floor: no pass by then is an error
PULSE_TMAX = "20p"
EDGE_GAP = 0.3e-9                   # D moves this long after a clock edge has ended


def _floor(slew_ns: float) -> float:
    """Narrowest pulse (ns, 50 % to 50 %) whose edges do not overlap, plus 0.1 ps so the
    PWL's times keep increasing."""
    return duration(slew_ns) + 1e-4


# --- the widest CLK edge -------------------------------------------------------------------

def _mt_deck(cell, netlist, corner, slew_ns, shift):
    v, h = corner.vdd, corner.vdd / 2
    s = slew_ns * 1e-9
    de = duration(s)
    phase = de + MT_SETTLE
    t0 = 0.2e-9 + shift * 1e-12
    edges = [t0 + k * phase for k in range(8)]        # edge starts: rise, fall, rise, ...
    clk = waveform([(t, s, v if k % 2 == 0 else 0.0) for k, t in enumerate(edges)], 0.0, 9)
    d_edges, dv = [], 0.0
    for k in (0, 2, 4, 6):                            # D toggles in the middle of each high phase
        dv = v - dv
        d_edges.append((edges[k] + de + MT_SETTLE / 2, D_SLEW, dv))
    d = waveform(d_edges, 0.0, 9)
    p = FF(0, LOAD_MT, clk, d, _nodes(cell, 0))
    tstop = edges[-1] + phase
    p.meas = [f"qc{k} find v(q0) at={t - 0.02e-9:.9e}" for k, t in enumerate(edges) if k] + \
             [f"qc8 find v(q0) at={tstop - 0.02e-9:.9e}"]
    a2, a4 = edges[2] - 0.01e-9, edges[4] - 0.01e-9
    p.meas += [f"cqr trig v(clk0) val={h} td={a2:.9e} rise=1 targ v(q0) val={h} td={a2:.9e} rise=1",
               f"cqf trig v(clk0) val={h} td={a4:.9e} rise=1 targ v(q0) val={h} td={a4:.9e} fall=1"]
    return _deck(cell, netlist, corner, [p], f"capture with {slew_ns:.4g} ns CLK edges", tstop, MT_TMAX)


MT_WANT = (0, 0, 1, 1, 0, 0, 1, 1)     # Q before edges 1..7 and at the end


def capture_at(cell, netlist, corner_name, slew_ns, work, log) -> dict:
    """One probe: {'ok', 'q' (readings), 'cq_rise', 'cq_fall' (ns)}."""
    corner = CORNERS[corner_name]
    v = corner.vdd
    m = run_with_retry(lambda sh: _mt_deck(cell, netlist, corner, slew_ns, sh), work, log)
    q = [m.get(f"qc{k}") for k in range(1, 9)]
    ok = all(x is not None and abs(x - w * v) <= MARGIN * v for x, w in zip(q, MT_WANT))
    cq = {e: (m.get(f"cq{e[0]}") * 1e9 if m.get(f"cq{e[0]}") is not None else None) for e in ("rise", "fall")}
    return {"ok": ok, "slew": slew_ns, "q": q, "cq_rise": cq["rise"], "cq_fall": cq["fall"]}


def max_clk_slew(cell, netlist, corner_name, work: Path, log: list) -> dict:
    """The widest CLK slew (ns) with which the flip-flop captures (see the module's doc):
    {'bound', 'reached_kit', 'probes': [...], 'at_bound': probe}."""
    probes = []

    def probe(s):
        r = capture_at(cell, netlist, corner_name, s, work / f"mt_{len(probes)}", log)
        probes.append(r)
        return r
    base = max(clk_slews(cell))
    top = probe(KIT_MAX_SLEW_NS)
    if top["ok"]:
        lo_r = top
    else:
        lo_r = probe(base)
        if not lo_r["ok"]:
            raise RuntimeError(f"{cell} {corner_name}: no capture even with {base} ns CLK edges "
                               f"(its characterised slew); see {work}")
        hi = KIT_MAX_SLEW_NS
        while hi / lo_r["slew"] > 1 + SLEW_RESOLUTION:
            r = probe(math.sqrt(lo_r["slew"] * hi))
            if r["ok"]:
                lo_r = r
            else:
                hi = r["slew"]
    # every kit index slew between the characterised range and the bound must pass too
    for s in (x for x in KIT_SLEWS_NS if base < x < lo_r["slew"]):
        r = probe(s)
        if not r["ok"]:
            log.append(f"{cell} {corner_name}: fails at {s} ns below the bisected bound {lo_r['slew']:.4g} ns")
            passing = [p for p in probes if p["ok"] and p["slew"] < s]
            lo_r = max(passing, key=lambda p: p["slew"])
            break
    return {"bound": lo_r["slew"], "reached_kit": lo_r["slew"] >= KIT_MAX_SLEW_NS, "at_bound": lo_r,
            "probes": probes, "load_pf": LOAD_MT * 1e12, "settle_ns": MT_SETTLE * 1e9}


# --- the narrowest CLK pulse ---------------------------------------------------------------

def _pulse_deck(cell, netlist, corner, high: bool, slew_ns, w_ns, shift):
    """One flip-flop: a full edge sets Q = 0 (D = 0), then two pulses of width w capture
    D = 1 and then D = 0 (high pulses from CLK low, low pulses from CLK high)."""
    v = corner.vdd
    s = slew_ns * 1e-9
    de, w = duration(s), w_ns * 1e-9
    t = 0.2e-9 + shift * 1e-12
    base = 0.0 if high else v             # CLK level outside the pulses
    other = v - base
    clk_e = [(t, s, v)]                   # the full rising edge: Q = 0
    t += de + PULSE_SETTLE
    if high:                              # back low: the steady level of a high pulse
        clk_e.append((t, s, 0.0))
        t += de
    d_e, reads = [], []
    for dv in (v, 0.0):
        t += EDGE_GAP
        d_e.append((t, D_SLEW, dv))
        t += REF_OFFSET * 1e-9             # D long settled before the pulse
        clk_e += [(t, s, other), (t + w, s, base)]
        t += w + de + PULSE_SETTLE
        reads.append(t)
    clk = waveform(clk_e, 0.0, 12)
    d = waveform(d_e, 0.0, 12)
    p = FF(0, PULSE_LOAD, clk, d, _nodes(cell, 0))
    p.meas = [f"qp0 find v(q0) at={d_e[0][0] - 0.01e-9:.12e}",   # Q = 0 from the full edge
              f"qp1 find v(q0) at={reads[0]:.12e}", f"qp2 find v(q0) at={reads[1]:.12e}"]
    return _deck(cell, netlist, corner, [p], f"{'high' if high else 'low'} CLK pulse {w_ns:.4f} ns", reads[1] + 0.05e-9,
                 PULSE_TMAX)


def _clear_deck(cell, netlist, corner, slew_ns, w_ns, shift):
    """D = 1; CLK rises (Q = 1), RESET_B pulse with CLK high; CLK falls and rises (Q = 1),
    falls, RESET_B pulse with CLK low."""
    v = corner.vdd
    s, ck = slew_ns * 1e-9, 0.0186e-9
    de, dk, w = duration(s), duration(ck), w_ns * 1e-9
    t = 0.2e-9 + shift * 1e-12
    clk_e, rb_e, reads = [(t, ck, v)], [], []
    t += dk + PULSE_SETTLE
    reads.append(t)                                       # Q = 1 before the first pulse
    rb_e += [(t, s, 0.0), (t + w, s, v)]
    t += w + de + PULSE_SETTLE
    reads.append(t)                                       # cleared with CLK high
    clk_e += [(t, ck, 0.0), (t + dk + PULSE_SETTLE, ck, v), (t + 2 * (dk + PULSE_SETTLE), ck, 0.0)]
    t += 3 * (dk + PULSE_SETTLE)
    reads.append(t)                                       # Q = 1 again, CLK low
    rb_e += [(t, s, 0.0), (t + w, s, v)]
    t += w + de + PULSE_SETTLE
    reads.append(t)                                       # cleared with CLK low
    p = ClearInst(0, PULSE_LOAD, waveform(clk_e, 0.0, 12), waveform([], v), waveform(rb_e, v, 12),
                  clear_nodes(cell, 0))
    p.meas = [f"qp{k} find v(q0) at={x - 0.01e-9:.12e}" for k, x in enumerate(reads)]
    return clear_deck(cell, netlist, corner, [p], f"clear pulse {w_ns:.4f} ns", reads[-1] + 0.05e-9, PULSE_TMAX)


def _least(passes, floor: float, cell, what, work) -> tuple:
    """(least passing width in ns, probes): the floor when it passes, else bisection."""
    n = [0]

    def p(w):
        n[0] += 1
        return passes(w, work / f"p{n[0]}")
    if p(floor):
        return floor, n[0]
    lo, hi = floor, floor + PULSE_SPAN
    while not p(hi):
        lo, hi = hi, hi + 2 * (hi - floor)
        if hi - floor > PULSE_MAX:
            raise RuntimeError(f"{cell} {what}: no passing pulse up to {hi:.2f} ns; see {work}")
    return round(narrow(p, lo, hi, PULSE_RESOLUTION), 6), n[0]


def min_pulses(cell, netlist, corner_name, work: Path, log: list, slews=None, clear_pin=None) -> dict:
    """{'slews', 'high', 'low' (ns per CLK slew), 'clear_slews', 'clear' (RESET_B low, ns),
    'probes'} (see the module's doc)."""
    slews = list(slews or constraint_slews(cell))
    out = {"slews": slews, "high": [], "low": [], "probes": 0, "resolution_ns": PULSE_RESOLUTION}

    for s in slews:
        for kind, high in (("high", True), ("low", False)):
            w, n = _least(lambda w, d: pulse_passes(cell, netlist, corner_name, high, s, w, d, log), _floor(s), cell,
                          f"{corner_name} {kind} CLK pulse at {s} ns", work / f"{kind}_{s}")
            out[kind].append(w)
            out["probes"] += n
    if clear_pin:
        out["clear_slews"], out["clear"] = slews, []
        for s in slews:
            w, n = _least(lambda w, d: clear_passes(cell, netlist, corner_name, s, w, d, log), _floor(s), cell,
                          f"{corner_name} {clear_pin} pulse at {s} ns", work / f"clear_{s}")
            out["clear"].append(w)
            out["probes"] += n
    return out


def pulse_passes(cell, netlist, corner_name, high: bool, slew_ns, w_ns, work: Path, log: list) -> bool:
    """One probe: do two CLK pulses of width w_ns capture 1 and then 0?"""
    corner = CORNERS[corner_name]
    v = corner.vdd
    m = run_with_retry(lambda sh: _pulse_deck(cell, netlist, corner, high, slew_ns, w_ns, sh), work, log)
    q = [m.get(f"qp{k}") for k in range(3)]
    return all(x is not None for x in q) and q[0] <= MARGIN * v and q[1] >= (1 - MARGIN) * v and q[2] <= MARGIN * v


def clear_passes(cell, netlist, corner_name, slew_ns, w_ns, work: Path, log: list) -> bool:
    """One probe: does a clear pulse of width w_ns clear Q = 1 with CLK high and with CLK low?"""
    corner = CORNERS[corner_name]
    v = corner.vdd
    m = run_with_retry(lambda sh: _clear_deck(cell, netlist, corner, slew_ns, w_ns, sh), work, log)
    q = [m.get(f"qp{k}") for k in range(4)]
    return all(x is not None for x in q) and q[0] >= (1 - MARGIN) * v and q[1] <= MARGIN * v \
        and q[2] >= (1 - MARGIN) * v and q[3] <= MARGIN * v


def measure(cell, netlist, corner_name, work: Path, log: list, clear_pin=None) -> dict:
    """The job's whole result: max CLK slew and the pulse widths, in one ngspice session."""
    with session():
        mt = max_clk_slew(cell, netlist, corner_name, work / "maxslew", log)
        slews = list(constraint_slews(cell))
        if mt["bound"] > slews[-1]:   # the pulse table reaches the clock's max_transition
            slews.append(round(mt["bound"], 4))
        mp = min_pulses(cell, netlist, corner_name, work / "pulse", log, slews=slews, clear_pin=clear_pin)
    return {"max_clk_slew": mt, "min_pulse": mp}
