"""Monte Carlo jobs of an edge-triggered flip-flop: each runs one bench (char/mcbench.py)
on a chunk of samples and returns seed -> figures. A job is one ngspice run, the setup
search one per round."""
from pathlib import Path

from ..cells import REGISTRY
from . import mcbench as B
from .mcrun import Sample, corner as mc_corner, run
from .mcsearch import MAX_ROUNDS, Search

NOMINAL_BRACKET = (-0.4, 0.6)   # ns: the nominal device's setup search starts here (as sequential.constraint)
SAMPLE_SPAN = (0.025, 0.1)      # ns, or this part of the nominal setup where more: either side of
                                # the nominal, a sample's first bracket
WIDEN_ROOM = 0.1                # ns: the period leaves room for a bracket widened this far


def pins(cell: str) -> dict:
    """Our pins -> deck nodes; an asynchronous active-low clear (tgffr_x1's RESET_B) is held
    inactive on VDD (left on a node of its own it floated and no sample converged)."""
    spec = REGISTRY.get(cell)
    clk, d, q = spec.seq if spec else ("CLK", "D", "Q")
    out = {clk: "clk", d: "d", q: "q"}
    if spec and spec.clear:
        out[spec.clear] = "vdd"
    return out


def timing(cell, net, corner, seeds, work, log, nominal=False, **_) -> dict:
    c = mc_corner(corner, nominal)
    m = run(cell, net, c, lambda sh: B.timing(c.vdd, sh), pins(cell), [Sample(s) for s in seeds], work, log)
    return {s: B.timing_figures(m[s], c.vdd) for s in seeds}


def capture(cell, net, corner, seeds, work, log, period_ns, key, cap=B.TMAX_LEVEL, nominal=False, **_) -> dict:
    c = mc_corner(corner, nominal)
    mk = lambda sh: B.capture(c.vdd, period_ns, sh, cap=cap, name=key)
    expect = mk(0).expect
    m = run(cell, net, c, mk, pins(cell), [Sample(s) for s in seeds], work, log)
    return {s: {key: B.samples_wrong(m[s], expect, c.vdd) == 0} for s in seeds}


# clock-stop states a flip-flop holds only on a node's charge, by design: the bench still
# runs them (what it measures is reported), but they are not held statically and no check
# asks for them. tspc15_x1 with CLK low (labs/lab3/README.md): Q = 0 has no pull-down (N5
# off), Q = 1 hangs on the floating-low QB through P9.
DYNAMIC = {"tspc15_x1": ("kept_clk0_q0", "kept_clk0_q1")}


def held(cell: str) -> tuple:
    """The clock-stop keys (kept_clk<level>_q<value>) the cell must hold statically."""
    return tuple(f"kept_clk{lv}_q{val}" for lv, val in B.RETENTION_CASES
                 if f"kept_clk{lv}_q{val}" not in DYNAMIC.get(cell, ()))


def retention(cell, net, corner, seeds, work, log, nominal=False, **_) -> dict:
    c = mc_corner(corner, nominal)
    expect = B.retention(c.vdd).expect
    m = run(cell, net, c, lambda sh: B.retention(c.vdd, sh), pins(cell), [Sample(s) for s in seeds], work, log)
    out = {}
    for s in seeds:
        out[s] = {f"kept_clk{lv}_q{val}": B.samples_wrong(m[s], [e], c.vdd) == 0
                  for (lv, val), e in zip(B.RETENTION_CASES, expect)}
    return out


def setup(cell, net, corner, seeds, work, log, centre=None, nominal=False, **_) -> dict:
    """Setup for D rise and fall per sample (ns, None where the search failed). centre: the
    nominal device's figures ({'setup_rise': ns, 'setup_fall': ns, ...}): the samples'
    first brackets sit around them (else wide, for the nominal device itself).
    Round 0 holds the references and the bracket's two ends; each later round one trial
    per unfinished sample. The period stays the same through the rounds (a deck on another
    time line moved the margin by a few ps), unless an offset needs a longer one."""
    c = mc_corner(corner, nominal)
    dirs = ("rise", "fall")
    st = {}
    for s in seeds:
        for d in dirs:
            c0 = None if nominal or not centre else centre.get(f"setup_{d}")
            w = None if c0 is None else max(SAMPLE_SPAN[0], SAMPLE_SPAN[1] * abs(c0))
            lo, hi = NOMINAL_BRACKET if c0 is None else (c0 - w, c0 + w)
            st[s, d] = Search(lo, hi)
    period = [B.setup_period(max(x.hi for (_, d), x in st.items() if d == dr) + WIDEN_ROOM) for dr in dirs]
    # a reset edge follows a trial: D must have settled for the longest setup the bracket
    # allows (its width, tried at the low end), and for REF_OFFSET while the setup is unknown
    span = [max(x.hi - x.lo for (_, d), x in st.items() if d == dr) for dr in dirs]
    gap = [max(period[j], (span[j] + WIDEN_ROOM) * 1e-9 + B.SETUP_HIGH + B.SETUP_GAP,
               B.REF_OFFSET * 1e-9 if nominal or not centre else 0.0) for j in range(2)]
    refs = {}

    def trial(rnd, todo, offsets, trials, ds=dirs):
        """offsets: {(seed, dir): [offset per trial]} for the directions ds; returns
        {(seed, dir): [margin per trial]}."""
        for j, dr in enumerate(dirs):
            if dr in ds:
                period[j] = max(period[j], B.setup_period(max(max(v) for (_, d), v in offsets.items() if d == dr)))
        samples = [Sample(s, tuple((f"off{d[0]}{i}", f"{offsets[s, d][i]:.6f}") for d in ds for i in range(trials)))
                   for s in todo]
        first = rnd == 0
        ps = (period[0], max(period[0], gap[0]), period[1], max(period[1], gap[1]))
        m = run(cell, net, c, lambda sh: B.setup(c.vdd, ps, trials, sh, refs=first, dirs=ds), pins(cell), samples,
                work / f"round{rnd}{'' if ds == dirs else ds[0][0]}", log)
        out = {}
        for s in todo:
            if first:
                refs[s] = B.setup_refs(m[s], c.vdd)
            g = B.setup_margins(m[s], c.vdd, trials, refs[s])
            for d in ds:
                out[s, d] = g[d]
        return out
    # the high end first: a trial that passes leaves D settled long before the next reset
    g = trial(0, seeds, {k: list(x.first())[::-1] for k, x in st.items()}, 2)
    for k, x in st.items():
        if g[k] is None:
            x.error = "no capture even with D settled"
        else:
            x.start(g[k][1], g[k][0])
    for rnd in range(1, MAX_ROUNDS + 1):
        groups = {}
        for s in seeds:      # samples still searching in both directions, or in one
            ds = tuple(d for d in dirs if not st[s, d].done)
            if ds:
                groups.setdefault(ds, []).append(s)
        if not groups:
            break
        for ds, todo in groups.items():
            prop = {(s, d): [st[s, d].propose()] for s in todo for d in ds}
            g = trial(rnd, todo, prop, 1, ds)
            for s in todo:
                for d in ds:
                    st[s, d].update(prop[s, d][0], None if g[s, d] is None else g[s, d][0])
    else:
        for x in st.values():
            if not x.done:
                x.error = f"not narrowed within {MAX_ROUNDS} rounds"
    for (s, d), x in st.items():
        if x.error:
            log.append(f"{cell} {corner} seed {s} setup {d}: {x.error}")
    return {s: {f"setup_{d}": st[s, d].result for d in dirs} for s in seeds}


def fmax_ghz(cell: str, corner: str, build: Path) -> float | None:
    """The cell's highest characterised clock (the main job's capture bisection), if measured."""
    import json
    f = build / "lab3" / f"{cell}_fmax_{corner}.json"
    return json.loads(f.read_text())["ghz"] if f.exists() else None


CAPTURE_MHZ = 250


def jobs(cell: str, corner: str) -> list:
    """The flip-flop's benches at a corner: clock-to-Q, setup, capture at 250 MHz and at the
    highest characterised clock (when the main job measured it), the clock stop at slow."""
    from functools import partial
    from .montecarlo import BUILD, Job
    out = [Job("timing", timing, cost=1), Job("setup", setup, cost=6),
           Job("capture_250", partial(capture, period_ns=1000 / CAPTURE_MHZ, key="capture_250"), cost=2)]
    f = fmax_ghz(cell, corner, BUILD)
    if f:
        out.append(Job("capture_fmax", partial(capture, period_ns=round(1 / f, 3), key="capture_fmax",
                                                    cap=B.TMAX_MARGINAL), cost=1.5))
    out.append(Job("retention", retention, corners=("slow",), cost=1))
    return out
