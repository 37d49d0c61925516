"""Does a flip-flop capture? Transient benches on a schematic or an extracted netlist.

capture(): a data pattern (a fixed opening that flips and repeats values, then seeded
random bits) clocked at one period; D changes a quarter period after each rising edge,
so it also moves while CLK is high. Q is read near the end of each high phase and of
each low phase: it must equal the bit captured at the last rising edge, within 10 % of
a rail.
fmax(): the shortest period (bisection) at which capture() passes.
clock_stop(): a value is captured, then the clock stops (high or low) for a long time
while D holds the opposite value; Q is read at the end: this is how long the cell keeps
its state without a clock.
"""
import random
from pathlib import Path

from ..verify.lvs import subckt_ports
from .corners import CORNERS
from .edges import duration, waveform
from .spice import SpiceError, cdl_as_spice, measures, models, render, run_deck, run_with_retry

OPENING = (1, 0, 1, 1, 0, 0, 1)
SLEW = 0.05e-9          # CLK and D 20-80 % slew in these benches (s)
MARGIN = 0.10           # Q within 10 % of its rail
LOAD = 5e-15


def _netlist(path: Path) -> str:
    text = Path(path).read_text()
    return cdl_as_spice(text) if path.suffix == ".cdl" else f".include {Path(path).resolve()}"


def _deck(cell, netlist_path, corner, clk, d, meas, tstop, title, tmax, digits=6):
    ports = subckt_ports(Path(netlist_path).read_text(), cell)
    nodes = {p: p.lower() for p in ports}
    nodes.update({"VDD": "vdd", "VSS": "vss", "CLK": "clk", "D": "d", "Q": "q"})
    nodes.update({p: "vdd" for p in ("RESET_B", "SET_B") if p in ports})   # asynchronous controls held inactive
    return render("capture.sp.j2", cell=cell, title=title, corner=corner, models=models(corner),
                  netlist=_netlist(Path(netlist_path)), ports=ports, nodes=nodes, clk=clk, d=d,
                  load=LOAD, meas=meas, step="1p", tstop=f"{tstop:.{digits}e}", tmax=tmax)


def pattern(nbits: int, seed: int) -> list:
    rng = random.Random(seed)
    return list(OPENING) + [rng.randint(0, 1) for _ in range(nbits - len(OPENING))]


def _check(m: dict, names: list, v: float) -> list:
    errs = []
    for name, want in names:
        got = m.get(name)
        if got is None or abs(got - want * v) > MARGIN * v:
            errs.append((name, want, got))
    return errs


def capture(cell: str, netlist: Path, corner_name: str, period_ns: float, work: Path,
            nbits: int = 24, seed: int = 1) -> list:
    """Errors [(sample name, expected bit, volts)]; [] when every bit is captured."""
    corner, v = CORNERS[corner_name], CORNERS[corner_name].vdd
    T = period_ns * 1e-9
    bits = pattern(nbits, seed)
    rise = lambda k: k * T + T / 2    # rising edge k samples bits[k]
    clk, d = [], []
    for k in range(nbits + 1):
        clk += [(rise(k), SLEW, v), (rise(k) + T / 2, SLEW, 0.0)]
    for k in range(1, nbits):
        if bits[k] != bits[k - 1]:
            d.append((rise(k - 1) + T / 4, SLEW, bits[k] * v))
    meas, names = [], []
    late = duration(SLEW)
    for k in range(nbits):
        for tag, t in (("h", rise(k) + T / 2 - late), ("l", rise(k) + T - late)):
            meas.append(f"{tag}{k} find v(q) at={t:.6e}")
            names.append((f"{tag}{k}", bits[k]))
    deck = _deck(cell, netlist, corner, waveform(clk, 0.0), waveform(d, bits[0] * v), meas,
                 (nbits + 1) * T, f"capture, period {period_ns} ns, seed {seed}", "20p")
    m = measures(run_deck(deck, work))
    return _check(m, names, v)


def fmax(cell: str, netlist: Path, corner_name: str, work: Path, lo_ns: float = 0.4,
         hi_ns: float = 8.0, resolution_ns: float = 0.02, start_ns: float = 2.0) -> float:
    """Highest clock frequency (GHz) at which capture() passes; 0 if it fails at hi_ns.
    The bracket is found by halving or doubling the period from start_ns (short runs
    first: a run lasts 25 periods), then narrowed by bisection to resolution_ns."""
    runs = [0]

    def ok(period):
        runs[0] += 1
        return not capture(cell, netlist, corner_name, period, work / f"r{runs[0]}")
    p = start_ns
    if ok(p):
        while p / 2 >= lo_ns and ok(p / 2):
            p /= 2
        if p / 2 < lo_ns:      # passes down to the shortest period tried
            if ok(lo_ns):
                return 1 / lo_ns
            lo, hi = lo_ns, p
        else:
            lo, hi = p / 2, p
    else:
        while p * 2 <= hi_ns and not ok(p * 2):
            p *= 2
        if p * 2 > hi_ns:
            if not ok(hi_ns):
                return 0.0
            lo, hi = p, hi_ns
        else:
            lo, hi = p, p * 2
    while hi - lo > resolution_ns:
        mid = round((lo + hi) / 2, 4)
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return 1 / hi


RETENTION_TIMES = tuple(m * 10.0 ** e for e in range(-8, -2) for m in (1, 3))   # 10 ns .. 3 ms


def clock_stop(cell: str, netlist: Path, corner_name: str, stop_level: int, value: int,
               hold_s: float, work: Path) -> dict:
    """The clock stands at stop_level for hold_s after Q = value was captured, D at !value
    since; then one more edge must capture !value. Returns Q (volts) at the end of the
    stop and the first of RETENTION_TIMES (s into the stop) at which Q was wrong (None if
    it never was)."""
    corner, v = CORNERS[corner_name], CORNERS[corner_name].vdd
    T = 4e-9

    def make(shift_ps):
        e1 = T / 2 + shift_ps * 1e-12                       # the rising edge capturing value
        start = e1 + T / 2 if stop_level == 0 else e1       # the clock stands from here
        end = start + hold_s                                # the next rising edge
        clk = [(e1, SLEW, v)]
        clk += [(e1 + T / 2, SLEW, 0.0)] if stop_level == 0 else [(end - T / 2, SLEW, 0.0)]
        clk.append((end, SLEW, v))
        d = [(e1 + T / 4, SLEW, (1 - value) * v)]
        last = (end - T / 2 if stop_level == 1 else end) - 2 * duration(SLEW)
        times[:] = [t for t in RETENTION_TIMES if start + t < last] + [last - start]
        meas = [f"q{i} find v(q) at={start + t:.12e}" for i, t in enumerate(times)]
        meas.append(f"qnext find v(q) at={end + T / 2:.12e}")
        return _deck(cell, netlist, corner, waveform(clk, 0.0, 12), waveform(d, value * v, 12), meas,
                     end + T, f"clock stopped {'high' if stop_level else 'low'} for {hold_s} s, Q = {value}",
                     f"{hold_s / 200:.3e}", 12)
    times = []
    m = run_with_retry(make, work)
    if m.get("qnext") is None or abs(m["qnext"] - (1 - value) * v) > MARGIN * v:
        raise SpiceError(f"{cell}: no capture after the clock stop ({work})")
    lost = next((t for i, t in enumerate(times) if m.get(f"q{i}") is None
                 or abs(m[f"q{i}"] - value * v) > MARGIN * v), None)
    return {"q_end_v": m[f"q{len(times) - 1}"], "lost_after_s": lost}
