"""Monte Carlo benches and jobs of a configured multiplexer (a registry cell of kind
"logic" with configuration inputs, spec.static: lab 5's cfgmux2_x1 and cfgmux4_x1, whose
selects come from configuration latches, S and SN = a latch's Q and QN).

A configuration is one data input selected: the characterisation's arc of that input
(char/arcs.py: A0 with S = 0, A1 with S = 1; cfgmux4_x1's A0..A3 with S1 S0 = 00..11),
its select pins and the other data inputs at the arc's side state. The select pins are
DC sources, held for the whole transient (static, as in the fabric); every configuration
is a bench of its own, so a seed is the same silicon in each (one cell instance per deck,
mcrun).

timing: the selected input rises, then falls (slew REF_SLEW, S-shaped edge; the other data
  inputs at the side state as characterised); X loaded with REF_LOAD: A -> X rise and fall
  (50 % to 50 %), the Liberty's reference point (views/verilog.py). None where X did not go
  0, 1, 0.
pass_250: the capture benches' pattern (capture.pattern, its first BITS bits) on the
  selected input at 250 MHz (a new bit every 4 ns, same slew and load), every other data
  input carrying the complement pattern (an unselected path that leaks shows at once); X
  is read HALF_CYCLE (2 ns) after the centre of each data edge and again at the end of
  each bit: pass when every reading is within 10 % (capture.MARGIN) of the selected bit's
  rail. BITS = 8 (the pattern's opening 1011001, then one seeded bit): a path without
  storage sees each edge and each held level in it; the flip-flops' 24 bits cost 2.3x the
  CPU (measured on cfgmux4_x1 at slow, 0.38 s against 0.17 s a sample).

Step caps as the flip-flop benches' (mcbench): 20 ps for the delays (cfgmux4_x1 at slow,
nominal: 1.6 ps above a 5 ps cap, 5 ps more at 50 ps), 100 ps for the levels.
"""
from functools import partial

from ..cells import REGISTRY
from ..views.verilog import REF_LOAD, REF_SLEW
from . import mcbench as B
from .arcs import arcs
from .capture import MARGIN, pattern
from .edges import duration
from .mcrun import Bench, Sample, corner as mc_corner, run

NS = 1e-9
MHZ = 250
PERIOD = 1.0 / (MHZ * 1e6)   # 4 ns: one bit
HALF_CYCLE = PERIOD / 2      # X must have reached the new bit's level this long after the data edge's centre
BITS = 8
TIMING_RISE, TIMING_FALL, TIMING_END = 1.0 * NS, 4.0 * NS, 7.0 * NS    # edge centres, end: X settles in
                                                                       # 0.5 ns at slow (cfgmux4_x1)


def configured(cell: str) -> bool:
    """A configured multiplexer: configuration inputs, no three-state output."""
    s = REGISTRY.get(cell)
    return bool(s and s.kind == "logic" and s.static and not s.three_state)


def configs(cell: str) -> list:
    """[(selected data input, {pin: 0/1} for every other input)]: one per data arc of the
    characterisation (its side state), in pin order."""
    spec = REGISTRY[cell]
    out = []
    for a in arcs(spec):
        if a.pin in spec.static or not a.positive:
            continue
        out.append((a.pin, dict(a.side)))
    return out


def select_text(cell: str, pin: str) -> str:
    """The configuration as text, e.g. "S = 0" (complement pins left out)."""
    spec = REGISTRY[cell]
    comp = {p for p, _ in spec.complements}
    side = dict(configs(cell))[pin]
    return ", ".join(f"{p} = {side[p]}" for p in spec.static if p not in comp)


def _output(cell: str) -> str:
    (o, _), = REGISTRY[cell].outputs
    return o


def pins(cell: str) -> dict:
    """Our pins -> deck nodes (lower case; the output is x)."""
    spec = REGISTRY[cell]
    p = {i: i.lower() for i in spec.inputs}
    p[_output(cell)] = "x"
    return p


def _held(cell: str, side: dict, v: float, moving: tuple) -> list:
    """DC sources for the inputs that do not move."""
    return [f"V{p} {p.lower()} 0 {v * b:.6g}" for p, b in side.items() if p not in moving]


def timing_bench(cell: str, pin: str, v: float, shift_ps: float = 0) -> Bench:
    side = dict(configs(cell))[pin]
    s, sh = REF_SLEW * NS, shift_ps * 1e-12
    a = B.tanh_source(pin, pin.lower(), 0.0, [(TIMING_RISE, v), (TIMING_FALL, 0.0)], s, sh)
    h, late, n = v / 2, duration(s), pin.lower()
    r, f = TIMING_RISE - late + sh, TIMING_FALL - late + sh
    meas = [f"dxr trig v({n}) val={h} td={r:.6e} rise=1 targ v(x) val={h} td={r:.6e} rise=1",
            f"dxf trig v({n}) val={h} td={f:.6e} fall=1 targ v(x) val={h} td={f:.6e} fall=1",
            f"x1 find v(x) at={r:.6e}", f"x2 find v(x) at={f:.6e}",
            f"x3 find v(x) at={TIMING_END - late + sh:.6e}"]
    return Bench("mux_timing", [a] + _held(cell, side, v, (pin,)), meas, TIMING_END, B.tmax(s, B.TMAX_DELAY),
                 loads=[("x", REF_LOAD * 1e-12)], save=("x", n))


def timing_figures(m: dict, v: float, pin: str) -> dict:
    k = pin.lower()
    ok = all(m.get(x) is not None for x in ("dxr", "dxf", "x1", "x2", "x3")) and m["x1"] < MARGIN * v \
        and m["x2"] > (1 - MARGIN) * v and m["x3"] < MARGIN * v
    return {f"{k}_to_x_rise": m["dxr"] / NS if ok else None, f"{k}_to_x_fall": m["dxf"] / NS if ok else None}


def pass_bench(cell: str, pin: str, v: float, shift_ps: float = 0, nbits: int = BITS) -> Bench:
    """The pattern on pin, its complement on the other data inputs; reads at HALF_CYCLE
    after each edge's centre (h<k>) and at the end of each bit (e<k>)."""
    side = dict(configs(cell))[pin]
    data = [p for p in REGISTRY[cell].inputs if p not in REGISTRY[cell].static]
    s, sh, T = REF_SLEW * NS, shift_ps * 1e-12, PERIOD
    bits = pattern(nbits, B.CAPTURE_SEED)
    start = lambda k: T / 2 + k * T          # centre of bit k's edge (bit 0: the level from t = 0)
    srcs = []
    for p in data:
        b = bits if p == pin else [1 - x for x in bits]
        srcs.append(B.tanh_source(p, p.lower(), b[0] * v, [(start(k), b[k] * v) for k in range(1, nbits)], s, sh))
    srcs += _held(cell, side, v, tuple(data))
    late = duration(s)
    meas, expect = [], []
    for k in range(nbits):
        for tag, t in (("h", start(k) + HALF_CYCLE), ("e", start(k + 1) - late)):
            if k == 0 and tag == "h":
                continue             # bit 0 has no edge: read at its end only
            meas.append(f"{tag}{k} find v(x) at={t + sh:.6e}")
            expect.append((f"{tag}{k}", bits[k]))
    b = Bench("mux_250", srcs, meas, start(nbits), B.tmax(s, B.TMAX_LEVEL), loads=[("x", REF_LOAD * 1e-12)],
              save=("x",))
    b.expect = expect
    return b


def timing(cell, net, corner, seeds, work, log, pin, nominal=False, **_) -> dict:
    c = mc_corner(corner, nominal)
    m = run(cell, net, c, lambda sh: timing_bench(cell, pin, c.vdd, sh), pins(cell), [Sample(s) for s in seeds],
            work, log)
    return {s: timing_figures(m[s], c.vdd, pin) for s in seeds}


def passes(cell, net, corner, seeds, work, log, pin, nominal=False, **_) -> dict:
    c = mc_corner(corner, nominal)
    mk = lambda sh: pass_bench(cell, pin, c.vdd, sh)
    expect = mk(0).expect
    m = run(cell, net, c, mk, pins(cell), [Sample(s) for s in seeds], work, log)
    return {s: {pass_key(pin): B.samples_wrong(m[s], expect, c.vdd) == 0} for s in seeds}


def pass_key(pin: str) -> str:
    return f"x_follows_{pin.lower()}_250"


def jobs(cell: str, corner: str) -> list:
    """Per configuration (data input selected): the delay bench and the 250 MHz pass/fail."""
    from .montecarlo import Job
    out = []
    for pin, _ in configs(cell):
        out += [Job(f"timing_{pin}", partial(timing, pin=pin), cost=1),
                Job(f"pass_250_{pin}", partial(passes, pin=pin), cost=1)]
    return out
