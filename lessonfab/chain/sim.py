"""Extracted simulation of a configuration-chain block (one flat C-only extraction, one
ngspice run per corner).

load_and_write(): a seeded pattern is shifted in at 50 MHz (D moves a quarter period
after each rising edge; the first bit shifted in ends in the last flip-flop), WE pulses
once with the clock low, every latch must hold its bit and every flip-flop its bit; two
more bits are shifted and every latch must still hold. Energy from VDD, CLK and DIN over
the load, and from VDD and WE over the write.
clock_stop(): in one run at slow 125 C: load, WE pulse, the clock stands high for HOLD;
then (the clock falls, no capture) the complement is loaded and the clock stands low for
HOLD. Latches and flip-flops are read at RETENTION_TIMES into each stop: the latches
must hold the first pattern throughout, and the first time a flip-flop differs from its
pattern is when the chain lost it. Step control: nothing moves during a stop, so the
step may grow to HOLD / 200 (tmax); the loads in between keep their own small steps
(see SOLVER_LADDER for a chain that does not converge so).
"""
import random
from pathlib import Path

from ..char.capture import RETENTION_TIMES
from ..char.corners import CORNERS
from ..char.spice import SpiceError, measures, models, render, run_deck
from ..verify.pex import extract
from .plan import Chain

PERIOD = 20e-9          # 50 MHz
SLEW = 0.05e-9
WE_WIDTH = 4e-9
HOLD = 1e-3
# (steps per stop, ngspice options): the first that converges. A chain whose dynamic nodes
# collapse during a stop (tspc15_x1's Q) ends in "timestep too small" on the default
# solver whatever the step, gear, itl4, gmin, rshunt or KLU (measured); 1 fF from every
# node to ground with at most HOLD / 5000 per step gets through, and the result says so.
SOLVER_LADDER = ((200, ""), (5000, ".option cshunt=1e-15"))
MARGIN = 0.10
SEED = 4
EXTRA_SHIFTS = 2
TMAX_LOAD = "1n"        # the largest step while loading (edges set their own small steps)


def pattern(ch: Chain, seed: int = SEED) -> list:
    rng = random.Random(seed)
    bits = [rng.randint(0, 1) for _ in range(ch.bits)]
    bits[0], bits[1] = 0, 1        # both values, whatever the seed
    return bits


def netlist(ch: Chain, gds_flat: Path, cdl: Path, work: Path) -> Path:
    return extract(ch.name, gds_flat, cdl, work, modes=("c",)).c_only


class Waves:
    """CLK, DIN and WE as edge lists [(start, slew, volts)]."""

    def __init__(self, v):
        self.v, self.clk, self.din, self.we = v, [], [], []
        self.clk_level = 0

    def load(self, t0: float, bits: list, end_low: bool = True) -> float:
        """Shift bits in from t0 (clock low at t0); returns the time of the last rising edge."""
        n = len(bits)
        for k in range(n):
            rise = t0 + (k + 0.5) * PERIOD
            b = bits[n - 1 - k]
            self.din.append((rise - 0.25 * PERIOD if k == 0 else rise - 0.75 * PERIOD, SLEW, b * self.v))
            self.clk.append((rise, SLEW, self.v))
            if k < n - 1 or end_low:
                self.clk.append((rise + 0.5 * PERIOD, SLEW, 0.0))
        return t0 + (n - 0.5) * PERIOD

    def pulse_we(self, t: float):
        self.we += [(t, SLEW, self.v), (t + WE_WIDTH, SLEW, 0.0)]


def ramps(edges: list, v_start: float) -> str:
    """PWL of linear edges [(start, 20-80 % slew, volts)]: two points per edge. A tanh edge
    (char/edges.py) has 49, and every PWL corner is a breakpoint the solver steps on: the
    block's benches are functional and energetic, not timing tables."""
    pts, v = [(0.0, v_start)], v_start
    for t0, slew, v1 in edges:
        pts += [(t0, v), (t0 + slew / 0.6, v1)]
        v = v1
    return " ".join(f"{t:.12e} {x:.5f}" for t, x in pts)


def _check(m, names, v) -> list:
    return [n for n, want in names if m.get(n) is None or abs(m[n] - want * v) > MARGIN * v]


def _deck(ch, corner, net, w: Waves, meas, tstop, tmax, title, options=""):
    return render("chain.sp.j2", name=ch.name, title=title, corner=corner, models=models(corner),
                  netlist=net, ports=ch.ports(), clk=ramps(w.clk, 0.0), din=ramps(w.din, 0.0), we=ramps(w.we, 0.0),
                  meas=meas, step="10p", tstop=f"{tstop:.12e}", tmax=tmax, options=options)


def _reads(ch, tag, t, latches, chain):
    """Measures of every latch Q and flip-flop Q at t, and what they must read."""
    meas, want = [], []
    for i in range(ch.bits):
        if latches is not None:
            meas.append(f"{tag}_q{i} find v(q{i}) at={t:.12e}")
            want.append((f"{tag}_q{i}", latches[i]))
        if chain is not None:
            meas.append(f"{tag}_s{i + 1} find v(s{i + 1}) at={t:.12e}")
            want.append((f"{tag}_s{i + 1}", chain[i]))
    return meas, want


def _energy(tag, t0, t1, t_rise):
    """Energy from VDD over [t0, t1], and the charge one input edge draws from CLK (at
    t_rise) and from WE: a driver spends that charge times VDD from its own supply on
    every rising edge (what a clock tree pays for the block)."""
    return [f"{tag}_vdd integ i(VDD) from={t0:.12e} to={t1:.12e}",
            f"{tag}_qclk integ i(VCLK) from={t_rise - 0.1e-9:.12e} to={t_rise + 2e-9:.12e}"]


def _pj(m, tag, v, clk_rises) -> dict:
    return {"VDD": -m[f"{tag}_vdd"] * v * 1e12, "CLK driver": clk_rises * abs(m[f"{tag}_qclk"]) * v * 1e12}


def load_and_write(ch: Chain, net: Path, corner_name: str, work: Path) -> dict:
    corner = CORNERS[corner_name]
    v = corner.vdd
    a = pattern(ch)
    w = Waves(v)
    last = w.load(0.0, a)
    t_we = last + 0.5 * PERIOD + 2e-9
    w.pulse_we(t_we)
    t_read = last + PERIOD - 1e-9
    extra = [1 - a[0]] * EXTRA_SHIFTS
    last2 = w.load(last + 0.5 * PERIOD, extra)
    t_end = last2 + PERIOD - 1e-9
    meas, want = _reads(ch, "w", t_read, a, a)
    m2, w2 = _reads(ch, "x", t_end, a, None)
    meas += m2 + _energy("eload", 0.0, ch.bits * PERIOD, 0.5 * PERIOD)
    meas += [f"ewrite_vdd integ i(VDD) from={t_we - 1e-9:.12e} to={t_we + WE_WIDTH + 3e-9:.12e}",
             f"ewrite_qwe integ i(VWE) from={t_we - 1e-9:.12e} to={t_we + 2e-9:.12e}"]
    deck = _deck(ch, corner, net, w, meas, t_end + 1e-9, TMAX_LOAD, f"load {ch.bits} bits at 50 MHz, write, shift")
    m = measures(run_deck(deck, work, timeout=3600))
    bad = _check(m, want + w2, v)
    return {"corner": corner_name, "pattern": a, "ok": not bad, "wrong": bad[:8],
            "load_pj": _pj(m, "eload", v, ch.bits),
            "write_pj": {"VDD": -m["ewrite_vdd"] * v * 1e12, "WE driver": abs(m["ewrite_qwe"]) * v * 1e12}}


def clock_stop(ch: Chain, net: Path, work: Path, corner_name: str = "slow", hold: float = HOLD) -> dict:
    corner = CORNERS[corner_name]
    v = corner.vdd
    a = pattern(ch)
    b = [1 - x for x in a]
    w = Waves(v)
    start_hi = w.load(0.0, a, end_low=False)                 # the clock stays high from here
    w.pulse_we(start_hi + 2e-9)
    w.din.append((start_hi + 0.25 * PERIOD, SLEW, (1 - a[0]) * v))   # D of the first flip-flop opposite
    times = [t for t in RETENTION_TIMES if t < hold] + [hold - 1e-9]
    meas, want = [], {}
    for k, t in enumerate(times):
        lat = a if start_hi + t > start_hi + 2e-9 + WE_WIDTH + 1e-9 else None
        mm, ww = _reads(ch, f"h{k}", start_hi + t, lat, a)
        meas += mm
        want[("high", k)] = ww
    meas += _energy("eload", 0.0, ch.bits * PERIOD, 0.5 * PERIOD)
    t_fall = start_hi + hold
    w.clk.append((t_fall, SLEW, 0.0))
    last = w.load(t_fall, b)                                  # ends with the clock low
    start_lo = last + 0.5 * PERIOD
    w.din.append((start_lo + 0.25 * PERIOD, SLEW, (1 - b[0]) * v))
    for k, t in enumerate(times):
        mm, ww = _reads(ch, f"l{k}", start_lo + t, a, b)
        meas += mm
        want[("low", k)] = ww
    tstop = start_lo + hold
    for tmax, options in SOLVER_LADDER:
        deck = _deck(ch, corner, net, w, meas, tstop, f"{hold / tmax:.3e}",
                     f"clock stopped high {hold} s, then low {hold} s", options)
        try:
            m = measures(run_deck(deck, work, timeout=7200))
            break
        except SpiceError as e:
            if "timestep" not in str(e) or (tmax, options) == SOLVER_LADDER[-1]:
                raise
    out = {"corner": corner_name, "hold_s": hold, "pattern": a, "times_s": times,
           "load_pj": _pj(m, "eload", v, ch.bits), "solver": options or "default"}
    for level, tag in (("high", "h"), ("low", "l")):
        rows = []
        for k, t in enumerate(times):
            bad = _check(m, want[(level, k)], v)
            rows.append({"t_s": t, "latches_wrong": sum(1 for n in bad if "_q" in n),
                         "flops_wrong": sum(1 for n in bad if "_s" in n)})
        lost = next((r["t_s"] for r in rows if r["flops_wrong"]), None)
        lat_lost = next((r["t_s"] for r in rows if r["latches_wrong"]), None)
        out[level] = {"samples": rows, "chain_lost_after_s": lost, "latches_lost_after_s": lat_lost,
                      "chain_wrong_at_end": rows[-1]["flops_wrong"], "latches_wrong_at_end": rows[-1]["latches_wrong"]}
    return out
