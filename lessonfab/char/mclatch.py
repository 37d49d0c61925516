"""Monte Carlo benches and jobs of a write-enable latch (spec.kind "latch", spec.seq =
(enable, data, output), transparent while the enable is high; a second output, if any, is
loaded as Q is: a configuration bit drives multiplexers from both).

timing: the enable open, D rises and falls: D -> Q rise and fall (50 % to 50 %), CLK-less.
setup: D to the closing enable edge, D rise and fall: per trial the enable opens with D at
  the old value (settled), D moves `off` before the enable closes, Q is read late in the
  closed phase: pass when the latch holds the new value (the criterion of lab 4's latch
  benches); searched per sample (pass/fail only: bisection, mcsearch).
capture: a bit written per enable pulse (D moves while closed, a quarter period after the
  enable fell); Q read at the end of every open and closed phase; at 250 MHz this is the
  write-ability: every bit written is a new value written through the keeper.
retention: at slow, the enable closed for 1 ms holding 0 and 1 with D at the other value.
"""
from functools import partial

from ..cells import REGISTRY
from ..views.verilog import REF_LOAD, REF_SLEW
from . import mcbench as B
from .capture import MARGIN, SLEW as CAPTURE_SLEW, pattern
from .edges import duration
from .mcrun import Bench, Sample, corner as mc_corner, run
from .mcsearch import MAX_ROUNDS, Search

NS = 1e-9
OPEN = 2e-9              # enable high in the setup trials, at least (longer for long offsets)
CLOSED = 2e-9            # enable low after a trial before Q is read and the next opens
NOMINAL_BRACKET = (-0.4, 0.6)
SAMPLE_SPAN = (0.025, 0.1)


def pins(cell: str) -> dict:
    spec = REGISTRY[cell]
    en, d, q = spec.seq
    p = {en: "clk", d: "d", q: "q"}
    for o, _ in spec.outputs:
        if o != q:
            p[o] = "qn"
    return p


def loads(cell: str, c: float) -> list:
    return [(n, c) for n in ("q", "qn") if n in pins(cell).values()]


def timing_bench(cell: str, v: float, shift_ps: float = 0) -> Bench:
    s, sh = REF_SLEW * NS, shift_ps * 1e-12
    t_open, t_r, t_f = 0.5 * NS, 3 * NS, 7 * NS
    en = B.tanh_source("CLK", "clk", 0.0, [(t_open, v)], s, sh)
    d = B.tanh_source("D", "d", 0.0, [(t_r, v), (t_f, 0.0)], s, sh)
    h, late = v / 2, duration(s)
    meas = [f"dqr trig v(d) val={h} td={t_r - late + sh:.6e} rise=1 targ v(q) val={h} td={t_r - late + sh:.6e} rise=1",
            f"dqf trig v(d) val={h} td={t_f - late + sh:.6e} fall=1 targ v(q) val={h} td={t_f - late + sh:.6e} fall=1",
            f"q1 find v(q) at={t_r - late + sh:.6e}", f"q2 find v(q) at={t_f - late + sh:.6e}",
            f"q3 find v(q) at={t_f + 3 * NS + sh:.6e}"]
    return Bench("timing", [en, d], meas, t_f + 3.5 * NS, B.tmax(s, B.TMAX_DELAY), loads=loads(cell, REF_LOAD * 1e-12),
                 save=("q", "d"))


def timing(cell, net, corner, seeds, work, log, nominal=False, **_) -> dict:
    c = mc_corner(corner, nominal)
    m = run(cell, net, c, lambda sh: timing_bench(cell, c.vdd, sh), pins(cell), [Sample(s) for s in seeds], work, log)
    v, out = c.vdd, {}
    for s in seeds:
        x = m[s]
        ok = all(x.get(k) is not None for k in ("dqr", "dqf", "q1", "q2", "q3")) and x["q1"] < MARGIN * v \
            and x["q2"] > (1 - MARGIN) * v and x["q3"] < MARGIN * v
        out[s] = {"d_to_q_rise": x["dqr"] / NS if ok else None, "d_to_q_fall": x["dqf"] / NS if ok else None}
    return out


def setup_bench(cell: str, v: float, widths: tuple, trials: int, shift_ps: float = 0) -> Bench:
    """Per trial i a rise block (open with D = 0, D rises offr<i> before closing) then a
    fall block (open with D = 1, D falls offf<i> before closing); widths = (open, closed)."""
    s, sh = REF_SLEW * NS, shift_ps * 1e-12
    w_open, w_closed = widths
    t, en, d, meas = w_closed, [], [], []
    late = duration(s)
    for i in range(trials):
        for x, new in (("r", v), ("f", 0.0)):
            close = t + w_open
            en += [(t, v), (close, 0.0)]
            d.append((f"{close:.9e}-off{x}{i}*1e-9", new))
            meas.append(f"s{x}{i} find v(q) at={close + w_closed - late + sh:.6e}")
            t = close + w_closed
    srcs = [B.tanh_source("CLK", "clk", 0.0, en, s, sh), B.tanh_source("D", "d", 0.0, d, s, sh)]
    params = tuple((f"off{x}{i}", 0.0) for i in range(trials) for x in "rf")
    return Bench("setup", srcs, meas, t, B.tmax(s, B.TMAX_DELAY), loads=loads(cell, B.CONSTRAINT_LOAD),
                 params=params, save=("q",))


def setup(cell, net, corner, seeds, work, log, centre=None, nominal=False, **_) -> dict:
    """Setup of D to the closing enable per sample (ns), D rise and fall."""
    c = mc_corner(corner, nominal)
    dirs = ("rise", "fall")
    st = {}
    for s in seeds:
        for d in dirs:
            c0 = None if nominal or not centre else centre.get(f"setup_{d}")
            w = None if c0 is None else max(SAMPLE_SPAN[0], SAMPLE_SPAN[1] * abs(c0))
            st[s, d] = Search(*(NOMINAL_BRACKET if c0 is None else (c0 - w, c0 + w)))
    width = [max(OPEN, (max(x.hi for x in st.values()) + 1.0) * NS)]

    def trial(rnd, todo, offsets, trials):
        width[0] = max(width[0], (max(max(v) for v in offsets.values()) + 0.5) * NS)
        samples = [Sample(s, tuple((f"off{d[0]}{i}", f"{offsets[s, d][i]:.6f}") for d in dirs for i in range(trials)))
                   for s in todo]
        m = run(cell, net, c, lambda sh: setup_bench(cell, c.vdd, (width[0], CLOSED), trials, sh), pins(cell),
                samples, work / f"round{rnd}", log)
        out = {}
        for s in todo:
            for d, want in (("rise", c.vdd), ("fall", 0.0)):
                qs = [m[s].get(f"s{d[0]}{i}") for i in range(trials)]
                out[s, d] = [-1.0 if q is not None and abs(q - want) <= MARGIN * c.vdd else None for q in qs]
        return out
    g = trial(0, seeds, {k: list(x.first()) for k, x in st.items()}, 2)
    for k, x in st.items():
        x.start(*g[k])
    for rnd in range(1, MAX_ROUNDS + 1):
        todo = [s for s in seeds if any(not st[s, d].done for d in dirs)]
        if not todo:
            break
        prop = {(s, d): [st[s, d].propose() if not st[s, d].done else st[s, d].hi] for s in todo for d in dirs}
        g = trial(rnd, todo, prop, 1)
        for s in todo:
            for d in dirs:
                if not st[s, d].done:
                    st[s, d].update(prop[s, d][0], g[s, d][0])
    for (s, d), x in st.items():
        if not x.done and not x.error:
            x.error = f"not narrowed within {MAX_ROUNDS} rounds"
        if x.error:
            log.append(f"{cell} {corner} seed {s} setup {d}: {x.error}")
    return {s: {f"setup_{d}": st[s, d].result for d in dirs} for s in seeds}


def capture_bench(cell: str, v: float, period_ns: float, shift_ps: float = 0, nbits: int = B.CAPTURE_BITS,
                  cap: float = B.TMAX_LEVEL, name: str = "capture") -> Bench:
    T, sh, s = period_ns * NS, shift_ps * 1e-12, CAPTURE_SLEW
    bits = pattern(nbits, B.CAPTURE_SEED)
    rise = lambda k: k * T + T / 2
    en = B.tanh_source("CLK", "clk", 0.0, B.clock_steps([rise(k) for k in range(nbits)], T / 2, v), s, sh)
    # D moves while the latch is closed: a quarter period after the enable fell
    d = B.tanh_source("D", "d", bits[0] * v, [(rise(k - 1) + 3 * T / 4, bits[k] * v) for k in range(1, nbits)], s, sh)
    late = duration(s)
    meas, expect = [], []
    for k in range(nbits):
        for tag, t in (("h", rise(k) + T / 2 - late), ("l", rise(k) + T - late)):
            meas.append(f"{tag}{k} find v(q) at={t + sh:.6e}")
            expect.append((f"{tag}{k}", bits[k]))
    b = Bench(name, [en, d], meas, (nbits + 0.5) * T + T / 2, B.tmax(s, cap),
              loads=loads(cell, B.CAPTURE_LOAD), save=("q",))
    b.expect = expect
    return b


def capture(cell, net, corner, seeds, work, log, period_ns, key, cap=B.TMAX_LEVEL, nominal=False, **_) -> dict:
    c = mc_corner(corner, nominal)
    mk = lambda sh: capture_bench(cell, c.vdd, period_ns, sh, cap=cap, name=key)
    expect = mk(0).expect
    m = run(cell, net, c, mk, pins(cell), [Sample(s) for s in seeds], work, log)
    return {s: {key: B.samples_wrong(m[s], expect, c.vdd) == 0} for s in seeds}


CASES = ((0, 0), (0, 1))     # the enable closed (low), Q held 0 and 1


def retention(cell, net, corner, seeds, work, log, nominal=False, **_) -> dict:
    c = mc_corner(corner, nominal)
    # the flip-flop's clock-stop bench with the enable stopped low: the edge opens the
    # latch with D = value, it closes half a period later, D then moves to !value
    mk = lambda sh: B.retention(c.vdd, sh, cases=CASES, d_after=0.75)
    expect = mk(0).expect
    m = run(cell, net, c, mk, pins(cell), [Sample(s) for s in seeds], work, log)
    return {s: {f"kept_en0_q{val}": B.samples_wrong(m[s], [e], c.vdd) == 0 for (_, val), e in zip(CASES, expect)}
            for s in seeds}


def jobs(cell: str, corner: str) -> list:
    from .mcff import CAPTURE_MHZ, fmax_ghz
    from .montecarlo import BUILD, Job
    out = [Job("timing", timing, cost=1), Job("setup", setup, cost=4),
           Job("capture_250", partial(capture, period_ns=1000 / CAPTURE_MHZ, key="capture_250"), cost=2)]
    f = fmax_ghz(cell, corner, BUILD)
    if f:
        out.append(Job("capture_fmax", partial(capture, period_ns=round(1 / f, 3), key="capture_fmax",
                                                    cap=B.TMAX_MARGINAL), cost=1.5))
    out.append(Job("retention", retention, corners=("slow",), cost=1))
    return out
