"""Lab 7: size tspc15_x1's keeper island for a yield at slow (issue 17; the circuit of
issue 12, lessonfab/cells/cdl/tspc15_x1.cdl).

The student chooses the widths of the keeper island "tspc_keep" (lessonfab/cells/tspc.py)
and declares them in OUT/sizes.json ({"wn": nm, "wp": nm}): wn for N7, N6 and the clocked
foot N5 (two fingers, 2x wn in the CDL), wp for the keeper of A = 1 (P3 P4 P6 P7 P5) and
P8 (restores QB from Q = 0). LVS compares the layout with tspc15_x1.cdl whose keeper
devices take the declared widths (schematic()), so a drawing that differs from its
declaration is a wrong W. Then, on the student's extraction, the Monte Carlo bench
(char/mcff.py) at slow (mos_ss_mismatch, 1.08 V, 125 C), N_LAB samples (seeds SEED..):
every sample captures at 250 MHz and holds Q = 0 and Q = 1 for 1 ms with the clock
stopped high (KEPT: the states this circuit holds statically; with the clock low Q floats
by design, labs/lab3/README.md: not asked), and
clock-to-Q rise and fall have mean + 3 sigma (a 99.87 % yield of a normal spread) within
the lab's delay bound (1.25x, as its typ delay check) of the library's slow clock-to-Q
at the same point; the cell is no larger than the library's tspc15_x1. Measured
(labs/lab7/README.md, the grader's 16 samples): a wp too wide shows first in Q's rise
(P8 holds QB up against N8), whose mean + 3 sigma passes the bound at 350 nm and fails
from 370 nm while every nominal check still passes up to 410 nm.
"""
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..cells import REGISTRY
from ..rules import rule
from ..template import GRID

CELL = "tspc15_x1"
# the keeper island's devices in tspc15_x1.cdl, by the width the student sets: device ->
# fingers (N5 is drawn as two fingers of wn, one device of 2x wn in the CDL)
SIZED = {"wn": {"MN7": 1, "MN6": 1, "MN5": 2},
         "wp": {"MP3": 1, "MP4": 1, "MP6": 1, "MP7": 1, "MP5": 1, "MP8": 1}}
# the clock-stop states the circuit holds statically (retention bench, char/mcbench.py): with
# CLK high A is held by its keepers (N7; P3-P4-P6-P7-P5), X = !A is static, and Q follows
# through N8-P9 or N5-N6. With CLK low Q is dynamic by design (labs/lab3/README.md: Q = 1
# hangs on the floating-low QB, Q = 0 has no pull-down), so no keeper size holds it: not asked.
# (char/mcff.py's held(CELL); tests/test_montecarlo.py checks the two agree)
KEPT = {"kept_clk1_q0": "Q = 0 with the clock high", "kept_clk1_q1": "Q = 1 with the clock high"}
# what a clock-to-Q past the bound says about the keeper island (measured: labs/lab7/README.md)
SLOW_WHY = {"clk_to_q_rise": "Q rises only once N8 has pulled QB down against P8, which holds QB up while Q = 0; "
                             "a wider wp slows and spreads Q's rise: make it narrower",
            "clk_to_q_fall": "Q falls through N5-N6 (wn) against P9 while N8 passes X into QB: a wider wn "
                             "pulls Q down sooner"}
N_LAB = 16               # samples the grader runs (the CI size of the bench, N_CI, and a few more)
SEED = 1
CORNER = "slow"


def declared(out: Path) -> dict:
    """The student's keeper widths {'wn': nm, 'wp': nm} from OUT/sizes.json; ValueError
    with a one-line reason when missing or wrong."""
    f = Path(out) / "sizes.json"
    if not f.exists():
        raise ValueError("the generator wrote no sizes.json (the keeper island's widths {\"wn\": nm, \"wp\": nm})")
    try:
        d = json.loads(f.read_text())
    except ValueError as e:
        raise ValueError(f"sizes.json is not JSON: {e}")
    if not isinstance(d, dict) or set(d) != set(SIZED):
        raise ValueError(f"sizes.json must hold exactly {sorted(SIZED)} (nm), not {d!r}")
    for k, w in d.items():
        if not isinstance(w, int) or w % GRID or w < rule("Act_a"):
            raise ValueError(f"sizes.json: {k} = {w!r} must be a whole number of nm on the {GRID} nm grid, "
                             f"at least {rule('Act_a')} (Act.a)")
    return d


def schematic(g) -> str:
    """tspc15_x1.cdl with the keeper island's devices at the declared widths."""
    d = declared(g.out)
    text = REGISTRY[CELL].cdl.read_text()
    for k, names in SIZED.items():
        for n, fingers in names.items():
            text, hits = re.subn(rf"^({n}\s.*?\bw=)[\d.]+[nu]", rf"\g<1>{fingers * d[k]:.2f}n", text,
                                 flags=re.M)
            if hits != 1:
                raise ValueError(f"{CELL}.cdl: device {n} not found once")
    return text


def cq_bound_ns(ref_lib: Path, margin: float) -> float:
    """margin x the worse of the library's slow clock-to-Q rise and fall at the tables'
    reference point (the slow Liberty beside the reference one)."""
    from ..views.verilog import REF_LOAD, REF_SLEW
    from ..verify.viewcheck import liberty_table, lookup
    slow = next(Path(ref_lib).parent.glob("lessonfab_slow_*.lib"))
    clk, _, q = REGISTRY[CELL].seq
    lib = slow.read_text()
    return margin * max(lookup(*liberty_table(lib, CELL, q, clk, t), REF_SLEW, REF_LOAD)
                           for t in ("cell_rise", "cell_fall"))


def monte_carlo(net: Path, work: Path, n: int = N_LAB, seed: int = SEED) -> dict:
    """The three benches at slow on n samples, side by side: {seed: figures}."""
    from functools import partial
    from ..char import mcff
    seeds = list(range(seed, seed + n))
    jobs = (mcff.timing, partial(mcff.capture, period_ns=1000 / mcff.CAPTURE_MHZ, key="capture_250"),
            mcff.retention)
    log, out = [], {s: {} for s in seeds}
    with ThreadPoolExecutor(len(jobs)) as ex:
        for r in ex.map(lambda j: j[1](CELL, net, CORNER, seeds, work / f"mc{j[0]}", log), enumerate(jobs)):
            for s, f in r.items():
                out[s].update(f)
    return out


def yield_rows(samples: dict, bound: float, margin: float) -> list:
    """(name, ok, message) of the three yield checks."""
    from ..char.mcstats import rate_text, spread
    n = len(samples)
    rows = []
    bad = [s for s, f in samples.items() if not f.get("capture_250")]
    rows.append(("Monte Carlo: captures at 250 MHz (slow)", not bad,
                 f"{rate_text(len(bad), n)} samples fail to capture a 24-bit pattern at 250 MHz"
                 + (f" (seeds {', '.join(map(str, bad[:5]))}): Q left its value by more than 10 % of the "
                    "supply: a keeper that wins against its write (P1 into A, N8 into QB: make wp narrower), or "
                    "a Q = 0 pushed below VSS by CLK's fall through a wide N5 (make wn narrower)" if bad else "")))
    bad = [s for s, f in samples.items() if not all(f.get(k) for k in KEPT)]
    lost = [v for k, v in KEPT.items() if any(not f.get(k) for f in samples.values())]
    rows.append(("Monte Carlo: keeps its state with the clock stopped (slow)", not bad,
                 f"{rate_text(len(bad), n)} samples lose {', '.join(KEPT.values()) if not bad else ', '.join(lost)}"
                 " within 1 ms at 125 C" + (f" (seeds {', '.join(map(str, bad[:5]))}): a keeper is too weak or "
                                           "not connected, or the value was never written (see the capture check)"
                                           if bad else "")))
    worst = []
    for k in ("clk_to_q_rise", "clk_to_q_fall"):
        sp = spread([f.get(k) for f in samples.values()])
        missing = sum(1 for f in samples.values() if f.get(k) is None)
        worst.append((float("inf") if sp is None or missing else sp["mean_3sigma"], k, sp, missing))
    w, k, sp, missing = max(worst)
    ok = w <= bound
    if sp is None or missing:
        msg = f"clock-to-Q not measured in {missing} of {n} samples (Q did not switch)"
    else:
        msg = (f"{k.replace('_', ' ')}: mean {sp['mean']:.4f} ns, sigma {sp['sigma']:.4f} ns, mean + 3 sigma "
               f"{sp['mean_3sigma']:.4f} ns vs bound {bound:.4f} ns ({margin}x the library's slow clock-to-Q)"
               + ("" if ok else f": {SLOW_WHY[k]}"))
    rows.append(("Monte Carlo: clock-to-Q at 3 sigma (slow)", ok, msg))
    return rows


def boundary_area(cell) -> float:
    from .. import layers as L
    polys = cell.get_polygons(layer=L.PRBOUNDARY.layer, datatype=L.PRBOUNDARY.datatype)
    (x0, y0), (x1, y1) = polys[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def check(g) -> list:
    """Lab 7's own checks: the yield at slow on the student's extraction, and the area."""
    rows = []
    names = ("Monte Carlo: captures at 250 MHz (slow)", "Monte Carlo: keeps its state with the clock stopped (slow)",
             "Monte Carlo: clock-to-Q at 3 sigma (slow)")
    if g.pex is None:
        rows += [(n, False, "not run: no extraction of the cell", "not run") for n in names]
    else:
        samples = monte_carlo(g.pex.c_only.resolve(), g.work)
        rows += yield_rows(samples, cq_bound_ns(g.ref_lib, g.lab.delay_bound), g.lab.delay_bound)
    cell = g.student.get(CELL)
    if cell is None:
        rows.append(("area within the library cell's", False, "not run: no cell", "not run"))
    else:
        lib = boundary_area(REGISTRY[CELL].make().to_gdstk())
        try:
            a = boundary_area(cell)
        except IndexError:
            rows.append(("area within the library cell's", False, "not run: no prBoundary", "not run"))
            return rows
        rows.append(("area within the library cell's", a <= lib + 1e-6,
                     f"{a:.2f} um2 (prBoundary) vs {lib:.2f} um2 of the library's {CELL}"))
    return rows
