"""Monte Carlo benches of an edge-triggered flip-flop (spec.kind "seq", spec.seq =
(clock, data, output)): one transient per sample each, built as mcrun.Bench.

Edges: the project's S-shaped (tanh) edge (char/edges.py) written as a behavioural source,
V = sum of tanh steps in time: no breakpoints, so a sample's transient takes 0.3 s where
the 48-point PWL took 1.3 s (measured on tspc15_x1 at slow; clock-to-Q within 0.5 ps). The
20-80 % time of each step is the slew. tmax stays below half an edge, so no edge is stepped
over. The 1 ms clock-stop bench keeps the PWL (its breakpoints mark the edges in a
millisecond of flat waveform).

timing: clock-to-Q rise and fall at the tables' reference point (CLK and D slew REF_SLEW,
  load REF_LOAD), D long settled (as sequential.clock_bench).
setup: D rise and D fall, each a trial pair of edges (one edge resets Q with D settled, the
  next is tried with D changing `off` before it), offsets per sample (alterparam); the
  reference clock-to-Q (D settled) in the same transient; criterion as
  sequential.constraint: Q captures and clock-to-Q is pushed out at most PUSH_OUT.
capture: capture.py's seeded pattern at one clock period, Q read at the end of every phase.
retention: a value captured, the clock stopped low or high for RETENTION_S with D at the
  opposite value; Q read at the end; four segments (clock low/high x Q 0/1) in one transient.
"""
from math import atanh

from ..views.verilog import REF_LOAD, REF_SLEW
from .capture import LOAD as CAPTURE_LOAD, MARGIN, SLEW as CAPTURE_SLEW, pattern
from .edges import duration
from .mcrun import Bench
from .sequential import CONSTRAINT_LOAD, PUSH_OUT, REF_OFFSET

NS = 1e-9
# largest time steps. A behavioural source has no breakpoints: the step follows the
# circuit's error estimate only, so delays need a short cap. Measured on tspc15_x1 at slow,
# nominal: clock-to-Q 0.6221 / 0.5843 ns at 5 ps, within 1.2 ps of it at 20 ps, 18 ps off
# at 100 ps; the capture benches read levels (100 ps: 0.8 s a sample at 250 MHz, 50 ps 1.4 s)
TMAX_DELAY = 20e-12
TMAX_LEVEL = 100e-12        # capture at 250 MHz (far from its limit)
TMAX_MARGINAL = 50e-12      # capture at the highest characterised clock (at its limit)
RETENTION_S = 1e-3          # clock stopped this long (issue 17: 1 ms at slow, 125 C)
RETENTION_CASES = ((0, 0), (0, 1), (1, 0), (1, 1))   # (clock level, Q held)
CAPTURE_BITS = 24
CAPTURE_SEED = 1            # the pattern's seed (capture.pattern), as the grader's
SETUP_PERIOD_MIN = 1.5e-9
SETUP_HIGH = 0.8e-9         # CLK high in the setup bench: Q settles (5 fF); the master then has
                            # the rest of the period, as in sequential's bench (a single-phase
                            # master passes D only while CLK is low: the low phase must outlast
                            # every offset tried)
TIMING_PERIOD = 6e-9
TIMING_D_AFTER = 1e-9       # after the clock edge: past every hold (lrff_x1 0.32 ns at slow)
REF_PERIOD = 4.5e-9        # reference edges: D moves REF_OFFSET before, after the hold
SETUP_GAP = 0.4e-9          # D moves at least this long after CLK fell (after the hold)


def tau(slew: float) -> float:
    """tanh time constant whose 20-80 % time is slew."""
    return slew / (2 * atanh(0.6))


def tanh_source(name: str, node: str, v0: float, steps: list, slew: float, shift: float = 0.0) -> str:
    """B source on node: from v0, steps [(centre time, new level)], centre times in seconds
    or expressions of .param names (seconds)."""
    terms, cur, t = [f"{v0:.6g}"], v0, tau(slew)
    for tc, v1 in steps:
        if v1 == cur:
            continue
        c = f"{tc + shift:.9e}" if isinstance(tc, (int, float)) else f"({tc})+{shift:.9e}"
        terms.append(f"{(v1 - cur) / 2:.6g}*(1+tanh((time-({c}))/{t:.6e}))")
        cur = v1
    return f"B{name} {node} 0 V={{{' + '.join(terms)}}}"


def tmax(slew: float, cap: float) -> float:
    """Largest time step: at most half an edge (no edge is stepped over) and cap."""
    return min(duration(slew) / 2, cap)


def clock_steps(edges: list, width: float, v: float) -> list:
    """Rising edges at the given centres, each high for width."""
    out = []
    for e in edges:
        out += [(e, v), (e + width, 0.0)]
    return out


def timing(v: float, shift_ps: float = 0) -> Bench:
    """Three edges: Q = 0, then D 1 and 0, each moved TIMING_D_AFTER after the edge before:
    clock-to-Q rise (edge 2) and fall (edge 3). D is settled longer than REF_OFFSET:
    tspc15_x1's setup for D falling reaches 2.2 ns at slow under mismatch (measured), and
    a D moved 3 ns before the edge already pushed its clock-to-Q out."""
    s, sh, P = REF_SLEW * NS, shift_ps * 1e-12, TIMING_PERIOD
    e = [P * (k + 0.5) for k in range(3)]
    h = v / 2
    # CLK high half the period: tspc15_x1's Q is pulled down only while CLK is high, and
    # into REF_LOAD at slow it took longer than the setup bench's SETUP_HIGH (measured)
    clk = tanh_source("CLK", "clk", 0.0, clock_steps(e, P / 2, v), s, sh)
    d = tanh_source("D", "d", 0.0, [(e[0] + TIMING_D_AFTER, v), (e[1] + TIMING_D_AFTER, 0.0)], s, sh)
    a1, a2 = e[1] + sh - duration(s), e[2] + sh - duration(s)
    meas = [f"cqr trig v(clk) val={h} td={a1:.6e} rise=1 targ v(q) val={h} td={a1:.6e} rise=1",
            f"cqf trig v(clk) val={h} td={a2:.6e} rise=1 targ v(q) val={h} td={a2:.6e} fall=1",
            f"q1 find v(q) at={e[1] + sh - duration(s):.6e}",
            f"q2 find v(q) at={e[2] + sh - duration(s):.6e}",
            f"q3 find v(q) at={e[2] + sh + P / 2 - duration(s):.6e}"]
    return Bench("timing", [clk, d], meas, 3 * P, tmax(s, TMAX_DELAY), loads=[("q", REF_LOAD * 1e-12)],
                 save=("q", "clk"))


def timing_figures(m: dict, v: float) -> dict:
    """clock-to-Q (ns), or None where Q did not go 0, 1, 0."""
    ok = all(m.get(k) is not None for k in ("cqr", "cqf", "q1", "q2", "q3")) and m["q1"] < MARGIN * v \
        and m["q2"] > (1 - MARGIN) * v and m["q3"] < MARGIN * v
    return {"clk_to_q_rise": m["cqr"] / NS if ok else None, "clk_to_q_fall": m["cqf"] / NS if ok else None}


def setup_period(hi_ns: float) -> float:
    """The time from a reset edge to the edge tried, for offsets up to hi_ns: D moves while
    CLK is low, after the reset edge's hold."""
    return max(SETUP_PERIOD_MIN, hi_ns * NS + SETUP_HIGH + SETUP_GAP)


def setup(v: float, periods: tuple, trials: int, shift_ps: float = 0, refs: bool = True,
          dirs: tuple = ("rise", "fall")) -> Bench:
    """`trials` trial blocks, after the references (D settled REF_OFFSET; refs): per block
    params offr<i>, offf<i> (ns): edge a resets Q = 0, D rises offr before edge b (tried),
    edge c sets Q = 1, D falls offf before edge d (tried). periods = (a->b, b->c, c->d,
    d->next a): a->b and c->d setup_period() of the direction's largest offset; b->c and d->a
    longer by the most negative offset (D moved after the edge tried), so that the reset
    edges see D settled as long as any offset tried. CLK is high SETUP_HIGH per edge; a
    single-phase master takes D only while CLK is low, so D always moves then. dirs: one
    direction alone (one trial, no references) is half a block: a round where the other
    direction has finished."""
    s, sh = REF_SLEW * NS, shift_ps * 1e-12
    pr, gr, pf, gf = periods
    if len(dirs) == 1 and (trials != 1 or refs):
        raise ValueError("a single direction runs one trial without references")
    e_ref = [REF_PERIOD * (k + 0.5) for k in range(3)] if refs else []
    t, blocks = (e_ref[-1] + REF_PERIOD) if refs else min(pr, pf) / 2, []
    d_steps = [(e_ref[1] - REF_OFFSET * NS, v), (e_ref[2] - REF_OFFSET * NS, 0.0)] if refs else []
    tried = [("refr", e_ref[1], "rise", REF_PERIOD), ("reff", e_ref[2], "fall", REF_PERIOD)] if refs else []
    edges = list(e_ref)
    for i in range(trials):
        if "rise" in dirs:             # a: Q = 0 (D = 0 settled), b: D rose offr before
            edges += [t, t + pr]
            d_steps.append((f"{t + pr:.9e}-offr{i}*1e-9", v))
            tried.append((f"tr{i}", t + pr, "rise", gr))
            t += pr + gr
        if "fall" in dirs:             # c: Q = 1 (D = 1 settled), d: D fell offf before
            edges += [t, t + pf]
            d_steps.append((f"{t + pf:.9e}-offf{i}*1e-9", 0.0))
            tried.append((f"tf{i}", t + pf, "fall", gf))
            t += pf + gf
    clk_steps = sorted([(x, v) for x in edges] + [(x + SETUP_HIGH, 0.0) for x in edges])
    h = v / 2
    clk = tanh_source("CLK", "clk", 0.0, clk_steps, s, sh)
    dsrc = tanh_source("D", "d", v if dirs == ("fall",) else 0.0, d_steps, s, sh)
    late = duration(s)
    meas = []
    for name, x, edge, gap in tried:
        a = x + sh - late
        meas += [f"{name} trig v(clk) val={h} td={a:.6e} rise=1 targ v(q) val={h} td={a:.6e} {edge}=1",
                 f"{name}_q find v(q) at={x + sh + gap - late:.6e}"]     # before the next edge
    params = tuple((f"off{x[0]}{i}", 0.0) for i in range(trials) for x in dirs)
    return Bench("setup", [clk, dsrc], meas, t, tmax(s, TMAX_DELAY), loads=[("q", CONSTRAINT_LOAD)],
                 params=params, save=("q", "clk"))


def setup_refs(m: dict, v: float) -> dict:
    """Reference clock-to-Q (s) with D settled, {'rise': , 'fall': }; None where Q did not capture."""
    out = {}
    for key, ref, want in (("rise", "refr", v), ("fall", "reff", 0.0)):
        ok = m.get(ref) is not None and m.get(f"{ref}_q") is not None and abs(m[f"{ref}_q"] - want) <= MARGIN * v
        out[key] = m[ref] if ok else None
    return out


def setup_margins(m: dict, v: float, trials: int, refs: dict) -> dict:
    """{'rise': [margin per trial (ns)], 'fall': [...]}: clock-to-Q minus (1 + PUSH_OUT) x
    the reference (<= 0 passes; None: Q did not capture); None lists where the reference failed."""
    out = {}
    for x, key, want in (("r", "rise", v), ("f", "fall", 0.0)):
        if f"t{x}0" not in m and f"t{x}0_q" not in m:
            continue                   # not tried in this deck
        if refs.get(key) is None:
            out[key] = None
            continue
        limit = (1 + PUSH_OUT) * refs[key]
        g = []
        for i in range(trials):
            cq, q = m.get(f"t{x}{i}"), m.get(f"t{x}{i}_q")
            g.append(None if cq is None or q is None or abs(q - want) > MARGIN * v else (cq - limit) / NS)
        out[key] = g
    return out


def capture(v: float, period_ns: float, shift_ps: float = 0, nbits: int = CAPTURE_BITS,
            cap: float = TMAX_LEVEL, name: str = "capture") -> Bench:
    """capture.capture()'s bench: D moves a quarter period after each rising edge; Q read at
    the end of each high and low phase (h<k>, l<k>), expected bits in Bench.expect."""
    T, sh, s = period_ns * NS, shift_ps * 1e-12, CAPTURE_SLEW
    bits = pattern(nbits, CAPTURE_SEED)
    rise = lambda k: k * T + T / 2
    clk = tanh_source("CLK", "clk", 0.0, clock_steps([rise(k) for k in range(nbits + 1)], T / 2, v), s, sh)
    d = tanh_source("D", "d", bits[0] * v, [(rise(k - 1) + T / 4, bits[k] * v) for k in range(1, nbits)], s, sh)
    late = duration(s)
    meas, expect = [], []
    for k in range(nbits):
        for tag, t in (("h", rise(k) + T / 2 - late), ("l", rise(k) + T - late)):
            meas.append(f"{tag}{k} find v(q) at={t + sh:.6e}")
            expect.append((f"{tag}{k}", bits[k]))
    b = Bench(name, [clk, d], meas, (nbits + 1) * T, tmax(s, cap),
              loads=[("q", CAPTURE_LOAD)], save=("q",))
    b.expect = expect
    return b


def samples_wrong(m: dict, expect: list, v: float) -> int:
    return sum(1 for name, bit in expect if m.get(name) is None or abs(m[name] - bit * v) > MARGIN * v)


def ramps(edges: list, v0: float) -> str:
    """PWL of linear edges [(start, 20-80 % slew, level)]: two breakpoints per edge (the
    clock-stop bench reads levels only, a millisecond later)."""
    pts, cur = [(0.0, v0)], v0
    for t, s, v1 in edges:
        if v1 != cur:
            pts += [(t, cur), (t + s / 0.6, v1)]
            cur = v1
    return " ".join(f"{t:.12e} {x:.5f}" for t, x in pts)


def retention(v: float, shift_ps: float = 0, hold: float = RETENTION_S, cases=RETENTION_CASES,
              d_after: float = 0.25) -> Bench:
    """Four segments: D = value, a rising edge captures it, the clock stands at its level
    for hold with D at !value (moved d_after periods after the edge: a latch's D moves
    after it closed); Q read just before the clock moves again (r<i>)."""
    T, s, sh = 4e-9, CAPTURE_SLEW, shift_ps * 1e-12
    clk, d, meas = [], [], []
    t = T / 2 + sh
    for i, (level, value) in enumerate(cases):
        d.append((t - T / 4, s, value * v))
        clk.append((t, s, v))                                  # captures value
        d.append((t + d_after * T, s, (1 - value) * v))
        if level == 0:
            clk.append((t + T / 2, s, 0.0))
            start = t + T / 2
        else:
            start = t
        end = start + hold
        meas.append(f"r{i} find v(q) at={end - 2 * duration(s):.12e}")
        if level == 1:
            clk.append((end, s, 0.0))
        t = end + T / 2
    srcs = [f"VCLK clk 0 PWL({ramps(clk, 0.0)})", f"VD d 0 PWL({ramps(d, 0.0)})"]
    b = Bench("retention", srcs, meas, t, hold / 200, loads=[("q", CAPTURE_LOAD)], save=("q",))
    b.expect = [(f"r{i}", value) for i, (_, value) in enumerate(cases)]
    return b
