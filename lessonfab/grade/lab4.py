"""Lab 4's own grader checks (cfglat_x1), each (name, ok, one-line message).

write_check: after extraction, at slow, the latch is written 1 over 0 and 0 over 1 by a
WRITE_PULSE enable pulse (D long settled) and holds each: a keeper too strong for the
transmission gate fails here.
static_check: the static bench (every enable/D/Q state reached by a write, 100 us) at
slow: each state held, current under STATIC_BOUND_NA.
latch_timing_check: D -> Q at typ at the reference point against the reference Liberty.
answer_check: the handout's question, answered in OUT/answer.json, names a flip-flop
whose configuration chain kept every flip-flop and latch through both clock stops in
reports/lab4.md.
"""
import json
import re
from pathlib import Path

from ..char import latch
from ..char.corners import CORNERS
from ..char.edges import waveform
from ..char.spice import run_with_retry

WRITE_PULSE = 1.0e-9       # s, 50 % to 50 %
STATIC_BOUND_NA = 10.0     # per state at slow (issue 12's bound for every sequential cell)
ROOT = Path(__file__).resolve().parents[2]


def _guarded(name):
    """A check that cannot measure (the cell does not work) fails with its one-line reason
    instead of stopping the grader's remaining checks."""
    def wrap(f):
        def run(*a):
            try:
                return f(*a)
            except Exception as e:   # a broken submission is a verdict
                return (name, False, f"could not be measured: {type(e).__name__}: {str(e).splitlines()[0][:160]}")
        run.__name__ = f.__name__
        return run
    return wrap


@_guarded("writes against the keeper (slow)")
def write_check(lab, netlist, out, work) -> tuple:
    corner = CORNERS["slow"]
    v = corner.vdd
    lp = latch.pins_of(lab.cell)
    s = 0.05e-9
    insts = []
    for k, new in enumerate((1, 0)):
        # open with D = old (the operating point sets Q), close, D -> new, one short pulse
        en = latch._en_wave(lp, [(1e-9, s, 0), (4e-9, s, 1), (4e-9 + WRITE_PULSE, s, 0)], v, 12, start=1)
        d = waveform([(2e-9, s, new * v)], (1 - new) * v, 12)
        nodes = latch._nodes(lp, k)
        p = latch.Inst(k, en, d, nodes, [(nodes[lp.q], latch.CONSTRAINT_LOAD)])
        p.meas = [f"q_{k} find v(q{k}) at=9e-9"]
        p.end = 10e-9
        insts.append(p)
    m = latch._run_each(lp, netlist, corner, lambda k, sh: insts[k], 2, "write against the keeper", work / "write", [])
    bad = [new for k, new in enumerate((1, 0)) if m.get(f"q_{k}") is None or abs(m[f"q_{k}"] - new * v) > latch.MARGIN * v]
    return ("writes against the keeper (slow)", not bad,
            f"a {WRITE_PULSE * 1e9:g} ns WE pulse writes 1 over 0 and 0 over 1 at slow" if not bad else
            f"a {WRITE_PULSE * 1e9:g} ns WE pulse does not write {' or '.join(map(str, bad))} at slow: "
            "the keeper wins against the transmission gate")


@_guarded("holds every state, static current (slow)")
def static_check(lab, netlist, out, work) -> tuple:
    try:
        st = latch.static(lab.cell, netlist, "slow", work / "static", [])
    except RuntimeError as e:
        return ("holds every state, static current (slow)", False, str(e).split(";")[0])
    worst = max(st, key=lambda x: x["na_100us"])
    ok = worst["na_100us"] <= STATIC_BOUND_NA
    return ("holds every state, static current (slow)", ok,
            f"every state held 100 us; worst {worst['na_100us']:.3f} nA ({worst['when']}), bound {STATIC_BOUND_NA} nA"
            if ok else f"{worst['na_100us']:.1f} nA in state {worst['when']} after 100 us (bound {STATIC_BOUND_NA} nA)")


@_guarded("delay within the lab's bound")
def latch_timing_check(lab, netlist, work, ref_lib) -> tuple:
    from ..views.verilog import REF_LOAD, REF_SLEW
    from ..verify.viewcheck import liberty_table, lookup
    lp = latch.pins_of(lab.cell)
    got = latch.timing(lab.cell, netlist, "typ", work / "timing", [], slews=(REF_SLEW,), loads=(REF_LOAD,))
    lib = Path(ref_lib).read_text()
    worst = []
    for t, key in (("cell_rise", "d_rise"), ("cell_fall", "d_fall")):
        ref = lookup(*liberty_table(lib, lab.cell, lp.q, lp.d, t), REF_SLEW, REF_LOAD)
        g = got["outputs"][lp.q][key][0][0]
        worst.append((g / ref, t, g, ref))
    r, t, g, ref = max(worst)
    return ("delay within the lab's bound", r <= lab.delay_bound,
            f"D -> Q {t} {g:.4f} ns vs reference {ref:.4f} ns ({r:.2f}x, bound {lab.delay_bound}x) at typ, "
            f"slew {REF_SLEW} ns, load {REF_LOAD} pF")


def kept_in_report(report: Path) -> dict:
    """flip-flop -> kept both stops (every latch and flip-flop), from reports/lab4.md's table."""
    from ..chain.plan import CHAINS
    text = report.read_text()
    out = {}
    for ch in CHAINS.values():
        rows = re.findall(rf"^\| {ch.name} \| (high|low), [^|]* \| (\d+) of \d+ \| (\d+) of \d+ \|", text, re.M)
        out[ch.ff] = len(rows) == 2 and all(a == "0" and b == "0" for _, a, b in rows)
    return out


@_guarded("answers the handout's question")
def answer_check(lab, netlist, out, work) -> tuple:
    name = "answers the handout's question"
    f = Path(out) / "answer.json"
    if not f.exists():
        return (name, False, "no answer.json: answer() must return {'flip_flop': ..., 'because': ...}")
    try:
        a = json.loads(f.read_text())
        ff, why = a["flip_flop"], a["because"]
    except (ValueError, KeyError, TypeError) as e:
        return (name, False, f"answer.json is not {{'flip_flop': ..., 'because': ...}}: {type(e).__name__}")
    kept = kept_in_report(ROOT / "reports" / "lab4.md")
    if ff not in kept:
        return (name, False, f"{ff!r} is not one of the measured chains' flip-flops {sorted(kept)}")
    if "reports/lab4.md" not in why:
        return (name, False, "the reason must cite the measured table (reports/lab4.md)")
    return (name, kept[ff], f"{ff}: its chain kept every bit through both clock stops (reports/lab4.md)" if kept[ff]
            else f"{ff}: reports/lab4.md shows its chain losing bits with the clock stopped")
