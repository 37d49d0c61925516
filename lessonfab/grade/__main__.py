"""The grader: python -m lessonfab.grade labN GENERATOR [--json OUT] | labN --batch DIR [--csv OUT]

Stages, each with a verdict and a message: the generator runs (own process, time and
memory limits), a GDS with the right top cell, kit layers only, boundary and height on
the template, pins labelled on the grid, rule table as the deck says, DRC between taps
(per rule, with locations), LVS against the lab's own CDL, abutment with the reference
cells (three rows, middle flipped), extraction and function at typ and slow, delay
within the lab's bound. Exit 0 only when every check passes.
"""
import argparse
import csv
import json
import os
import py_compile
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

import gdstk

from .. import layers as L
from .. import template as T
from ..cells import REGISTRY
from ..rules import RULES
from ..context import _width, row_plan
from .labs import LABS

ROOT = Path(__file__).resolve().parent.parent.parent


@dataclass
class Check:
    name: str
    ok: bool
    message: str
    required: bool = True


@dataclass
class Report:
    lab: str
    generator: str
    checks: list = field(default_factory=list)
    seconds: float = 0.0
    versions: dict = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return all(c.ok for c in self.checks if c.required) and bool(self.checks)

    @property
    def score(self) -> float:
        return round(sum(c.ok for c in self.checks) / max(1, len(self.checks)), 3)

    def add(self, name, ok, message, required=True) -> bool:
        self.checks.append(Check(name, bool(ok), message, required))
        return bool(ok)


def _limits(mb):
    def f():
        resource.setrlimit(resource.RLIMIT_AS, (mb << 20, mb << 20))
    return f


def run_generator(gen: Path, out: Path, lab) -> tuple:
    """(ok, message) after running the generator in its own process."""
    try:
        py_compile.compile(str(gen), doraise=True)
    except py_compile.PyCompileError as e:
        return False, f"{gen.name} is not Python: {str(e.exc_value).splitlines()[0]}"
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    try:
        p = subprocess.run([sys.executable, "-m", "lessonfab.grade.runner", str(gen.resolve()), str(out)],
                           cwd=out, env=env, capture_output=True, text=True, timeout=lab.time_limit_s,
                           preexec_fn=_limits(lab.memory_mb))
    except subprocess.TimeoutExpired:
        return False, f"{gen.name} did not finish within {lab.time_limit_s} s (endless loop?)"
    if p.returncode:
        last = [l for l in p.stderr.strip().splitlines() if l.strip()]
        return False, f"{gen.name} raised: {last[-1] if last else f'exit {p.returncode}'}"
    return True, "ran"


REF_LIB = ROOT / "lib" / "lessonfab_typ_1p20V_25C.lib"   # the shipped library: the reference timing


def grade(lab_name: str, gen: Path, work: Path | None = None, time_limit_s: int | None = None,
          ref_lib: Path = REF_LIB) -> Report:
    from ..context import abutment_array
    from ..verify.drc import run_drc
    from ..verify.lvs import context_netlist, run_lvs
    from ..verify.pex import extract
    from ..char.functional import check as functional_check
    from ..verify.tools import MissingTool
    from . import seqchecks
    t0 = time.time()
    lab = LABS[lab_name]
    if time_limit_s:
        import dataclasses
        lab = dataclasses.replace(lab, time_limit_s=time_limit_s)
    rep = Report(lab_name, str(gen), versions=versions())
    work = Path(work or tempfile.mkdtemp(prefix=f"grade_{lab_name}_"))
    out = work / "out"
    out.mkdir(parents=True, exist_ok=True)
    if not gen.exists():
        rep.add("generator", False, f"{gen} does not exist")
        return rep
    ok, msg = run_generator(gen, out, lab)
    if not rep.add("generator runs", ok, msg):
        return rep
    gds = out / f"{lab.cell}.gds"
    if not rep.add("writes its GDS", gds.exists(), f"wrote {gds.name}" if gds.exists() else
                   f"the generator wrote no {gds.name}"):
        return rep
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as e:  # a broken file is a verdict, not a crash
        rep.add("GDS readable", False, f"{gds.name} is not a readable GDS: {e}")
        return rep
    tops = [c.name for c in lib.top_level()]
    if not rep.add("top cell", tops == [lab.cell], f"top cell {tops[0] if tops else None!r}" +
                   ("" if tops == [lab.cell] else f", expected {lab.cell!r}")):
        return rep
    cell = lib.top_level()[0]
    polys = cell.get_polygons()
    bad = sorted({(p.layer, p.datatype) for p in polys} - L.ALLOWED)
    rep.add("kit layers only", not bad, "all layers allowed" if not bad else f"layers outside the kit's set: {bad}")
    bounds = [p for p in polys if (p.layer, p.datatype) == (L.PRBOUNDARY.layer, L.PRBOUNDARY.datatype)]
    if bounds:
        (x0, y0), (x1, y1) = bounds[0].bounding_box()
        w, h = round((x1 - x0) * 1000), round((y1 - y0) * 1000)
        okb = (round(x0 * 1000), round(y0 * 1000)) == (0, 0) and h == T.HEIGHT and w % T.SITE == 0
        rep.add("boundary on the template", okb, f"prBoundary {w} x {h} nm at ({x0}, {y0})" +
                ("" if okb else f"; expected origin (0, 0), height {T.HEIGHT} nm, width a multiple of {T.SITE} nm"))
    else:
        rep.add("boundary on the template", False, "no prBoundary (189/0)")
    rep.add(*pin_check(cell, lab))
    seen = out / "rules_seen.json"
    if seen.exists():
        vals = json.loads(seen.read_text())
        from ..verify.tools import deck_json
        deck = json.loads(deck_json().read_text())["drc_rules"]
        from ..rules import deck_mismatches
        rows = [RULES[k].__class__(**{**asdict(RULES[k]), "value": v}) for k, v in vals.items() if k in RULES]
        mism = deck_mismatches(rows, deck)
        rep.add("rule table as the deck", not mism, "every row equals the deck" if not mism else
                "rule table edited: " + "; ".join(mism))
    # DRC between taps and LVS against the lab's own CDL
    ctx_top, ctx_cells = context_from(cell, "tap")
    ctx_gds = work / "ctx.gds"
    write(ctx_cells, ctx_gds)
    try:
        d = run_drc(ctx_gds, ctx_top.name, work / "drc")
        locs = "; ".join(f"{r} at {loc}" for r, loc in d.markers[:5])
        rep.add("DRC between taps", d.clean, "0 violations" if d.clean else
                f"{d.errors} violations {d.by_rule}: {locs}")
        order = ["tap", lab.cell, "tap"]
        net = work / "ctx.cdl"
        net.write_text(context_netlist(ctx_top.name, order, {n: REGISTRY[n].cdl.read_text() for n in order}))
        lv = run_lvs(ctx_gds, net, ctx_top.name, work / "lvs")
        rep.add("LVS against the lab's CDL", lv.match, "netlists match" if lv.match else
                f"netlists do not match the lab's {lab.cell}.cdl ({lv.detail}); see {lv.log}")
        if lab.devices:
            # the kit's LVS names its extracted netlist after the layout file
            rep.add(*device_check(lab, work / "lvs" / f"{ctx_gds.stem}_extracted.cir"))
        for row in seqchecks.layout_checks(lab, work / "lvs" / f"{ctx_gds.stem}_extracted.cir"):
            rep.add(*row)
        ab_top, ab_cells = abut_rows(cell, lab)
        ab_gds = work / "abut.gds"
        write(ab_cells, ab_gds)
        a = run_drc(ab_gds, ab_top.name, work / "drc_abut")
        rep.add("abuts the reference cells", a.clean, "0 violations in three rows, middle flipped" if a.clean else
                f"{a.errors} violations {a.by_rule} when abutted: " + "; ".join(f"{r} at {l}" for r, l in a.markers[:5]))
        p = extract(lab.cell, gds, REGISTRY[lab.cell].cdl, work / "pex")
        for corner in ("typ", "slow"):
            f = functional_check(lab.cell, p.c_only.resolve(), corner, work / f"func_{corner}")
            rep.add(f"function after extraction ({corner})", f.ok, "matches the Verilog model" if f.ok else f.detail)
        if lab.capture_mhz:
            for corner in ("typ", "slow"):
                rep.add(*capture_check(lab, p.c_only.resolve(), corner, work))
        for row in seqchecks.bench_checks(lab, p.c_only.resolve(), work):
            rep.add(*row)
        rep.add(*(seq_timing_check if REGISTRY[lab.cell].kind == "seq" else timing_check)(lab, p.c_only.resolve(), work,
                                                                                          ref_lib))
    except MissingTool as e:
        rep.add("tools", False, str(e))
    except Exception as e:  # never crash: a verdict names what broke
        rep.add("grader stage", False, f"{type(e).__name__}: {e}")
    rep.seconds = round(time.time() - t0, 1)
    return rep


def pin_check(cell, lab) -> tuple:
    spec = REGISTRY[lab.cell]
    want = [o for o, _ in spec.outputs] + list(spec.inputs)
    labels = {lb.text: (round(lb.origin[0] * 1000), round(lb.origin[1] * 1000)) for lb in cell.labels
              if (lb.layer, lb.texttype) == (L.METAL1_TEXT.layer, L.METAL1_TEXT.datatype)}
    pins = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (L.METAL1_PIN.layer, L.METAL1_PIN.datatype)]
    problems = []
    for name in want + ["VDD", "VSS"]:
        if name not in labels:
            problems.append(f"no label {name} on Metal1 text (8/25)")
            continue
        x, y = labels[name]
        if name in want:
            if not any(a[0] * 1000 - 1 <= x <= b[0] * 1000 + 1 and a[1] * 1000 - 1 <= y <= b[1] * 1000 + 1 for a, b in pins):
                problems.append(f"label {name} is not on a Metal1 pin shape (8/2)")
            if y % T.TRACK or (x - T.M2_OFFSET) % T.SITE:
                problems.append(f"pin {name} at ({x}, {y}) nm is off the grid (tracks every {T.TRACK} nm, "
                                f"site centres {T.M2_OFFSET} + k*{T.SITE} nm)")
    return ("pins labelled on the grid", not problems, "all pins on the grid" if not problems else "; ".join(problems))


def device_check(lab, extracted: Path) -> tuple:
    """Devices and clock gates counted in the layout (the LVS-extracted netlist)."""
    from ..verify.devices import census, devices, differences
    if not extracted.exists():
        return ("devices and clock gates", False, f"no extracted netlist {extracted.name} (LVS did not run)")
    got = census(devices(extracted.read_text()))
    bad = differences(got, dict(lab.devices))
    return ("devices and clock gates", not bad, f"{got['total']} devices, {got['clock_gates']} gates on CLK "
            "in the layout" if not bad else "layout has " + "; ".join(bad))


def capture_check(lab, netlist, corner, work) -> tuple:
    from ..char.capture import capture
    period = 1000 / lab.capture_mhz
    errs = capture(lab.cell, netlist, corner, period, work / f"capture_{corner}")
    msg = (f"captures a 24-bit pattern at {lab.capture_mhz:.0f} MHz" if not errs else
           f"{len(errs)} wrong samples at {lab.capture_mhz:.0f} MHz, first {errs[0][0]}: expected "
           f"{errs[0][1]}, Q = {errs[0][2]} V")
    return (f"captures after extraction ({corner})", not errs, msg)


def seq_timing_check(lab, netlist, work, ref_lib) -> tuple:
    """Clock-to-Q at the reference point against the lab's reference Liberty."""
    from ..char.sequential import clock_bench
    from ..views.verilog import REF_LOAD, REF_SLEW
    from ..verify.viewcheck import liberty_table, lookup
    clk, _, q = REGISTRY[lab.cell].seq
    got = clock_bench(lab.cell, netlist, "typ", work / "timing", [], slews=(REF_SLEW,), loads=(REF_LOAD,))
    lib = Path(ref_lib).read_text()
    worst = []
    for t in ("cell_rise", "cell_fall"):
        ref = lookup(*liberty_table(lib, lab.cell, q, clk, t), REF_SLEW, REF_LOAD)
        worst.append((got[t][0][0] / ref, t, got[t][0][0], ref))
    r, t, g, ref = max(worst)
    ok = r <= lab.delay_bound
    return ("delay within the lab's bound", ok, f"clock-to-Q {t} {g:.4f} ns vs reference {ref:.4f} ns ({r:.2f}x, "
            f"bound {lab.delay_bound}x) at typ, CLK slew {REF_SLEW} ns, load {REF_LOAD} pF")


def timing_check(lab, netlist, work, ref_lib) -> tuple:
    from ..char.arcs import arcs
    from ..char.characterise import measure_arc
    from ..char.corners import CORNERS
    from ..views.verilog import REF_LOAD, REF_SLEW
    from ..verify.viewcheck import liberty_table
    a = arcs(REGISTRY[lab.cell])[0]
    got = measure_arc(lab.cell, netlist, CORNERS["typ"], a, work / "timing", [], slews=(REF_SLEW,), loads=(REF_LOAD,))
    lib = Path(ref_lib).read_text()
    worst = []
    for t in ("cell_rise", "cell_fall"):
        i1, i2, v = liberty_table(lib, lab.cell, a.out, a.pin, t)
        ref = v[i1.index(REF_SLEW)][i2.index(REF_LOAD)]
        worst.append((got[t][0][0] / ref, t, got[t][0][0], ref))
    r, t, g, ref = max(worst)
    ok = r <= lab.delay_bound
    return ("delay within the lab's bound", ok, f"{t} {g:.4f} ns vs reference {ref:.4f} ns ({r:.2f}x, bound "
            f"{lab.delay_bound}x) at typ, slew {REF_SLEW} ns, load {REF_LOAD} pF")


def context_from(cell, tap_name):
    """tap | cell | tap with the reference tap."""
    tap = REGISTRY[tap_name].make().to_gdstk()
    w = _width(cell)
    top = gdstk.Cell(f"ctx_{cell.name}")
    tw = T.TAP_SITES * T.SITE
    for x in (0, tw, tw + w):
        top.add(gdstk.Reference(tap if x != tw else cell, (x / 1000, 0)))
    return top, [top, cell, tap]


def abut_rows(cell, lab):
    """Three rows (middle flipped): tap, then the student's cell beside every neighbour, tap."""
    refs = {n: REGISTRY[n].make().to_gdstk() for n in set(lab.neighbours) | {"tap"}}
    refs = {n: c for n, c in refs.items() if n != lab.cell}
    refs[f"ref_{lab.cell}"] = REGISTRY[lab.cell].make().to_gdstk()
    refs[f"ref_{lab.cell}"].name = f"ref_{lab.cell}"
    inner = []
    for n in lab.neighbours:
        inner += ["student", f"ref_{n}" if n == lab.cell else n]
    inner.append("student")
    top = gdstk.Cell("abut_student")
    for r in range(3):
        flipped = r == 1
        y = (r + 1) * T.HEIGHT if flipped else r * T.HEIGHT
        x = 0
        # rows begin and end with a tap (the library's row contract), taps at the pitch
        widths = {n: _width(cell if n == "student" else refs[n]) for n in inner + ["tap"]}
        for n in row_plan(inner[r:] + inner[:r], widths):
            c = cell if n == "student" else refs[n]
            top.add(gdstk.Reference(c, (x / 1000, y / 1000), x_reflection=flipped))
            x += _width(c)
    return top, [top, cell, *refs.values()]


def write(cells, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    lib.write_gds(str(path))


def versions() -> dict:
    def first(cmd):
        try:
            p = subprocess.run(cmd, capture_output=True, text=True, timeout=20)
            return (p.stdout + p.stderr).strip().splitlines()[0][:80]
        except Exception:
            return "not found"
    from ..verify.tools import pdk
    try:
        kit = pdk().name
    except Exception:
        kit = "missing"
    return {"klayout": first(["klayout", "-v"]), "ngspice": first(["ngspice", "-v"]),
            "magic": first(["magic", "--version"]), "kit": kit}


def print_report(rep: Report) -> None:
    print(f"{rep.lab}: {rep.generator}")
    for c in rep.checks:
        print(f"  [{'PASS' if c.ok else 'FAIL'}] {c.name}: {c.message}")
    print(f"  score {rep.score}, {'PASSED' if rep.passed else 'FAILED'} ({rep.seconds} s)")


def _grade_one(lab, path):
    try:
        return grade(lab, Path(path))
    except Exception as e:
        r = Report(lab, str(path))
        r.add("grader", False, f"{type(e).__name__}: {e}")
        return r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lab", choices=sorted(LABS))
    ap.add_argument("generator", nargs="?", type=Path)
    ap.add_argument("--json", type=Path)
    ap.add_argument("--batch", type=Path, help="grade every *.py in this folder")
    ap.add_argument("--csv", type=Path, default=Path("scores.csv"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    if a.batch:
        subs = sorted(a.batch.glob("*.py"))
        rows = []
        with ProcessPoolExecutor(a.jobs) as ex:
            futs = {ex.submit(_grade_one, a.lab, s): s for s in subs}
            for k, f in enumerate(as_completed(futs), 1):
                rep = f.result()
                failed = [c.name for c in rep.checks if not c.ok]
                print(f"[{k}/{len(subs)}] {futs[f].name}: score {rep.score} "
                      f"{'PASSED' if rep.passed else 'FAILED: ' + ', '.join(failed)}", flush=True)
                rows.append({"submission": futs[f].name, "score": rep.score, "passed": rep.passed,
                             "failed_checks": "; ".join(failed)})
        with open(a.csv, "w", newline="") as f:
            w = csv.DictWriter(f, fieldnames=["submission", "score", "passed", "failed_checks"])
            w.writeheader()
            w.writerows(sorted(rows, key=lambda r: r["submission"]))
        print(f"wrote {a.csv}")
        return 0
    if not a.generator:
        ap.error("give a generator file or --batch DIR")
    rep = _grade_one(a.lab, a.generator)
    print_report(rep)
    if a.json:
        a.json.write_text(json.dumps({**asdict(rep), "score": rep.score, "passed": rep.passed}, indent=1))
    return 0 if rep.passed else 1


if __name__ == "__main__":
    sys.exit(main())
