"""Lab 7: size tspc15_x1's keeper stage for a yield at slow (issue 17).

The student chooses the widths of the storage island (the keeper P4-P3-P7, QB = !Q from
P8-P5 over N7-N8) and declares them in OUT/sizes.json ({"wn": nm, "wp": nm}); LVS
compares the layout with tspc15_x1.cdl whose storage devices take the declared widths
(schematic()), so a drawing that differs from its declaration is a wrong W. Then, on the
student's extraction, the Monte Carlo bench (char/mcff.py) at slow (mos_ss_mismatch,
1.08 V, 125 C), N_LAB samples (seeds SEED..): every sample captures at 250 MHz and keeps
Q = 1 for 1 ms with the clock stopped low and high (a TSPC cell holds Q = 0 only
dynamically: not asked), and clock-to-Q rise and fall have mean + 3 sigma (a 99.87 %
yield of a normal spread) within the lab's delay bound (1.25x, as its typ delay check) of
the library's slow clock-to-Q at the same point; the cell is no larger than the library's
tspc15_x1.
"""
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..cells import REGISTRY
from ..rules import rule
from ..template import GRID

CELL = "tspc15_x1"
# the storage island's devices in tspc15_x1.cdl, by the width the student sets
SIZED = {"wn": ("MN7", "MN8"), "wp": ("MP8", "MP5", "MP7", "MP3", "MP4")}
N_LAB = 16               # samples the grader runs (the CI size of the bench, N_CI, and a few more)
SEED = 1
CORNER = "slow"


def declared(out: Path) -> dict:
    """The student's storage widths {'wn': nm, 'wp': nm} from OUT/sizes.json; ValueError
    with a one-line reason when missing or wrong."""
    f = Path(out) / "sizes.json"
    if not f.exists():
        raise ValueError("the generator wrote no sizes.json (the storage island's widths {\"wn\": nm, \"wp\": nm})")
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
    """tspc15_x1.cdl with the storage devices at the declared widths."""
    d = declared(g.out)
    text = REGISTRY[CELL].cdl.read_text()
    for k, names in SIZED.items():
        for n in names:
            text, hits = re.subn(rf"^({n}\s.*?\bw=)[\d.]+[nu]", rf"\g<1>{d[k]:.2f}n", text, flags=re.M)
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
                 + (f" (seeds {', '.join(map(str, bad[:5]))}): the keeper wins against N6-N5; make it weaker"
                    if bad else "")))
    keys = ("kept_clk0_q1", "kept_clk1_q1")
    bad = [s for s, f in samples.items() if not all(f.get(k) for k in keys)]
    rows.append(("Monte Carlo: keeps Q = 1 with the clock stopped (slow)", not bad,
                 f"{rate_text(len(bad), n)} samples lose Q = 1 within 1 ms with the clock stopped low or high at "
                 "125 C" + (f" (seeds {', '.join(map(str, bad[:5]))}): the keeper is too weak or not connected"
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
               + ("" if ok else ": the keeper slows Q's fall; make it weaker"))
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
    names = ("Monte Carlo: captures at 250 MHz (slow)", "Monte Carlo: keeps Q = 1 with the clock stopped (slow)",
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
