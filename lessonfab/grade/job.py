"""One submission graded: python -m lessonfab.grade.job WORK (WORK/job.json holds the
lab, the generator, the reference hashes and the reference Liberty).

Runs in its own session as a child subreaper (grade/procs.py) under grade.__main__.grade,
which kills its whole tree at the lab's overall time limit. Writes each check as one
JSON line to WORK/checks.jsonl and the stage it is in to WORK/stage.

Stages: reference files unchanged; the generator in the sandbox; each GDS (size,
readable, top cell, polygon count and area); per cell: kit layers, boundary, pins with
Via1 access; the rule table as the generator left it; one DRC run over every layout
(between taps, abutted, alone) in a thread while LVS, the device census, extraction,
function, capture and timing run; then the lab's own checks. A check whose input is
missing because an earlier one failed is "not run", with the reason.
"""
import json
import os
import py_compile
import signal
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import gdstk

from .. import layers as L
from ..cells import REGISTRY
from ..rules import RULES, deck_mismatches
from . import checks, integrity, layout, messages, procs, sandbox
from .labs import LABS
from .report import ERROR, FAIL, NOT_RUN, PASS

ROOT = Path(__file__).resolve().parent.parent.parent


@dataclass
class Graded:
    """What the checks share."""
    lab: object
    gen: Path
    work: Path
    ref_lib: Path
    rows: list = field(default_factory=list)
    student: dict = field(default_factory=dict)    # cell name -> flattened gdstk cell
    placed: list = field(default_factory=list)
    lvs_netlist: Path | None = None
    pex: object = None

    @property
    def out(self) -> Path:
        return self.work / "out"

    def add(self, name, ok, message, status=""):
        row = {"name": name, "ok": bool(ok), "message": str(message), "status": status or (PASS if ok else FAIL)}
        self.rows.append(row)
        with open(self.work / "checks.jsonl", "a") as f:
            f.write(json.dumps(row) + "\n")
        return bool(ok)

    def error(self, name, message):
        return self.add(name, False, message, ERROR)

    def not_run(self, name, why):
        return self.add(name, False, f"not run: {why}", NOT_RUN)

    def stage(self, what):
        (self.work / "stage").write_text(what)


def env() -> dict:
    keep = ("PATH", "LANG", "LC_ALL", "PDK_ROOT", "PDK", "PYTHON_EXE")
    e = {k: os.environ[k] for k in keep if k in os.environ}
    e["PYTHONPATH"] = str(ROOT)
    return e


def run_generator(g: Graded) -> bool:
    lab, gen = g.lab, g.gen
    if not gen.exists():
        return g.add("generator runs", False, f"{gen} does not exist")
    try:
        py_compile.compile(str(gen), cfile=str(g.work / "gen.pyc"), doraise=True)
    except py_compile.PyCompileError as e:
        return g.add("generator runs", False, f"{gen.name} is not Python: {str(e.exc_value).splitlines()[0]}")
    lim = sandbox.Limits(lab.time_limit_s, lab.memory_mb, lab.max_gds_mb)
    g.out.mkdir(parents=True, exist_ok=True)
    o = sandbox.run(sandbox.python_argv("lessonfab.grade.runner", gen.resolve(), g.out), g.out, lim, env(),
                    g.work / "generator.log")
    last = [l for l in o.stderr.strip().splitlines() if l.strip()]
    last = last[-1] if last else ""
    if o.timed_out:
        return g.add("generator runs", False, f"{gen.name} did not finish within {lab.time_limit_s} s (endless loop?); "
                                              "it and everything it started were killed")
    if o.returncode == 0:
        return g.add("generator runs", True, f"ran in {o.seconds:.1f} s in the sandbox")
    if last.startswith("LeftProcesses: "):
        why = last.split(": ", 1)[1]
    elif o.returncode in (-signal.SIGXFSZ, 128 + signal.SIGXFSZ) or "File too large" in last:
        why = f"wrote a file over the {lab.max_gds_mb} MB limit"
    elif o.returncode in (-signal.SIGXCPU, 128 + signal.SIGXCPU):
        why = f"used more than {lab.time_limit_s} s of CPU time"
    elif "MemoryError" in last or o.returncode in (-signal.SIGKILL, 128 + signal.SIGKILL):
        why = f"ran out of its {lab.memory_mb} MB of memory ({last or 'killed'})"
    else:
        why = f"raised: {last or f'exit status {o.returncode}'}"
    return g.add("generator runs", False, f"{gen.name} {why}")


def read_cells(g: Graded) -> bool:
    lab, ok = g.lab, True
    for name in lab.cells:
        gds = g.out / f"{name}.gds"
        if not gds.exists():
            ok = g.add(f"writes {gds.name}", False, f"the generator wrote no {gds.name}")
            continue
        if gds.stat().st_size >= lab.max_gds_mb << 20:   # the generator's file-size limit stopped it there
            ok = g.add(f"{name} within the limits", False, f"{gds.name} reached the {lab.max_gds_mb} MB limit a "
                       "generator may write: far more than the cell needs")
            continue
        try:
            lib = gdstk.read_gds(str(gds))
        except Exception as e:  # a broken file is a verdict, not a crash
            ok = g.add(f"{gds.name} readable", False, f"{gds.name} is not a readable GDS: {e}")
            continue
        tops = [c.name for c in lib.top_level()]
        if not g.add(f"top cell of {gds.name}", tops == [name], f"top cell {tops[0] if tops else None!r}" +
                     ("" if tops == [name] else f", expected {name!r} alone")):
            ok = False
            continue
        cell = lib.top_level()[0]
        fits, msg = checks.size_check(lab, name, cell)
        if not g.add(f"{name} within the limits", fits, msg):
            ok = False
            continue
        g.student[name] = cell.copy(name, deep_copy=True).flatten()
    return ok


def drawing_checks(g: Graded) -> None:
    for name, cell in g.student.items():
        polys = cell.polygons
        bad = sorted({(p.layer, p.datatype) for p in polys} - L.ALLOWED)
        bad += sorted({(lb.layer, lb.texttype) for lb in cell.labels} - L.ALLOWED - set(bad))
        g.add(f"{name}: kit layers only", not bad, "all layers allowed" if not bad else
              f"layers outside the kit's set: {bad}")
        g.add(f"{name}: boundary on the template", *checks.boundary_check(cell))
        g.add(f"{name}: pins labelled on the grid", *checks.pin_check(cell, name))


def rule_table_check(g: Graded) -> None:
    seen = g.out / "rules_seen.json"
    if not seen.exists():
        g.not_run("rule table as the deck", "the generator did not leave the rule table it used")
        return
    try:
        vals = json.loads(seen.read_text())
        from ..verify.tools import deck_json
        deck = json.loads(deck_json().read_text())["drc_rules"]
        rows = [RULES[k].__class__(**{**asdict(RULES[k]), "value": v}) for k, v in vals.items() if k in RULES]
    except (ValueError, TypeError, KeyError) as e:
        g.add("rule table as the deck", False, f"the rule table left by the generator is unreadable ({e})")
        return
    mism = deck_mismatches(rows, deck)
    g.add("rule table as the deck", not mism, "every row equals the deck" if not mism else
          "rule table edited: " + "; ".join(mism))


BLOCK_CHECKS = {"tap | ": "DRC between taps", "abutment rows": "abuts the reference cells"}


def drc_rows(g: Graded, result) -> list:
    """(name, ok, message) per block of the one DRC run: between taps, abutted, alone."""
    from ..verify.drc import DrcResult
    blocks = {}
    for p in g.placed:
        blocks.setdefault(p.block, [])
    per = {b: DrcResult(result.cell) for b in blocks}
    for rule, text, cell in result.markers:
        w = messages.where(text, g.placed, cell)
        b = w[3] if w and w[3] in per else next(iter(per))
        per[b].markers.append((rule, text, cell))
        per[b].by_rule[rule] = per[b].by_rule.get(rule, 0) + 1
    out = []
    for b, r in per.items():
        name = next((v for k, v in BLOCK_CHECKS.items() if b.startswith(k)), f"DRC {b}")
        good = {"DRC between taps": "0 violations", "abuts the reference cells":
                "0 violations in three rows, middle flipped"}.get(name, "0 violations")
        out.append((name, r.clean, good if r.clean else messages.drc_message(r, g.placed)))
    return out


def run_drc(g: Graded):
    from ..verify.drc import DrcIncomplete, run_drc as drc
    cells = layout.Cells(g.student)
    top, g.placed = layout.drc_layout(g.lab, cells)
    gds = g.work / "drc.gds"
    layout.write([top] + cells.all(), gds)
    try:
        return drc(gds, top.name, g.work / "drc", time_limit_s=g.lab.tool_time_s, memory_mb=g.lab.tool_memory_mb)
    except DrcIncomplete as e:
        return e


def lvs_stage(g: Graded) -> None:
    from ..verify.lvs import LvsIncomplete, context_netlist, run_lvs
    lab = g.lab
    cells = layout.Cells(g.student)
    top, _ = layout.row(cells, lab.cell, f"ctx_{lab.cell}")
    gds = g.work / "ctx.gds"
    layout.write([top] + cells.all(), gds)
    order = ["tap", lab.cell, "tap"]
    net = g.work / "ctx.cdl"
    name = "LVS against the lab's CDL"
    cdl = {n: REGISTRY[n].cdl.read_text() for n in order}
    if lab.schematic:      # the lab's schematic takes the sizes the submission declared
        try:
            cdl[lab.cell] = lab.schematic(g)
        except ValueError as e:
            g.add(name, False, f"no schematic to compare with: {e}")
            if lab.devices:
                g.not_run("devices and clock gates", "LVS did not run (the census reads its extracted netlist)")
            return
    net.write_text(context_netlist(top.name, order, cdl))
    g.stage("LVS")
    try:
        lv = run_lvs(gds, net, top.name, g.work / "lvs", time_limit_s=lab.tool_time_s,
                     memory_mb=lab.tool_memory_mb)
    except LvsIncomplete as e:
        g.error(name, str(e))
        if lab.devices:
            g.not_run("devices and clock gates", "LVS did not complete (the census reads its extracted netlist)")
        return
    g.add(name, lv.match, "netlists match" if lv.match else
          f"netlists do not match the lab's {lab.cell}.cdl: {lv.detail} (comparison: {lv.log.parent / 'ctx.lvsdb'})")
    g.lvs_netlist = lv.extracted
    if lab.devices:
        g.add("devices and clock gates", *checks.device_check(lab, lv.extracted))


def simulation_stages(g: Graded) -> None:
    from ..char.functional import check as functional_check
    from ..verify.pex import extract
    lab, work = g.lab, g.work
    g.stage("extraction")
    gds = work / f"{lab.cell}.gds"
    layout.write([g.student[lab.cell]], gds)
    later = [f"function after extraction ({c})" for c in ("typ", "slow")]
    if lab.capture_mhz:
        later += [f"captures after extraction ({c})" for c in ("typ", "slow")]
    later.append("delay within the lab's bound")
    try:
        g.pex = extract(lab.cell, gds, REGISTRY[lab.cell].cdl, work / "pex")
    except Exception as e:
        g.error("extraction", f"Magic extraction failed: {e}")
        for n in later:
            g.not_run(n, "extraction failed")
        return
    net = g.pex.c_only.resolve()
    for corner in ("typ", "slow"):
        g.stage(f"function ({corner})")
        f = functional_check(lab.cell, net, corner, work / f"func_{corner}")
        g.add(f"function after extraction ({corner})", f.ok,
              f"matches the Verilog model at {messages.corner_words(corner)}" if f.ok
              else messages.function_message(lab.cell, corner, f))
    if lab.capture_mhz:
        from ..char.capture import capture
        for corner in ("typ", "slow"):
            g.stage(f"capture ({corner})")
            errs = capture(lab.cell, net, corner, 1000 / lab.capture_mhz, work / f"capture_{corner}")
            g.add(f"captures after extraction ({corner})", not errs,
                  f"captures a 24-bit pattern at {lab.capture_mhz:.0f} MHz, {messages.corner_words(corner)}"
                  if not errs else messages.capture_message(lab, corner, errs))
    g.stage("timing")
    kind = REGISTRY[lab.cell].kind
    if kind == "latch":
        from .lab4 import latch_timing_check
        g.add(*latch_timing_check(lab, net, work, g.ref_lib))
        return
    fn = checks.seq_timing_check if kind == "seq" else checks.timing_check
    g.add("delay within the lab's bound", *fn(lab, net, work, g.ref_lib))


def grade_job(g: Graded, snap: dict) -> None:
    g.stage("reference files")
    bad = integrity.changed(snap)
    if bad:
        g.error("reference files unchanged", f"refused: {len(bad)} reference files differ from the grader's start: "
                f"{', '.join(bad[:5])}; restore them (git checkout) and grade again")
        return
    g.stage("generator")
    if not run_generator(g):
        g.not_run("checks", "the generator did not finish")
        return
    bad = integrity.changed(snap)
    if not g.add("reference files unchanged", not bad, "the grader's reference files are as at its start" if not bad
                 else f"refused: {', '.join(bad[:5])} changed while the generator ran"):
        return
    g.stage("reading the GDS")
    if not read_cells(g):
        g.not_run("checks", "no usable GDS of every cell the lab asks for (see above)")
        return
    drawing_checks(g)
    rule_table_check(g)
    g.stage("DRC, LVS")
    with ThreadPoolExecutor(1) as ex:
        drc = ex.submit(run_drc, g)
        lvs_stage(g)
        simulation_stages(g)
        g.stage("DRC")
        result = drc.result()
    from ..verify.drc import DrcIncomplete
    if isinstance(result, DrcIncomplete):
        g.error("DRC", str(result))
    else:
        for row in drc_rows(g, result):
            g.add(*row)
    for fn in g.lab.checks:
        g.stage(fn.__name__)
        for row in fn(g):
            g.add(*row)


def main(argv=None) -> int:
    work = Path((argv or sys.argv[1:])[0])
    procs.become_subreaper()
    job = json.loads((work / "job.json").read_text())
    lab = LABS[job["lab"]]
    if job.get("overrides"):
        import dataclasses
        lab = dataclasses.replace(lab, **job["overrides"])
    g = Graded(lab, Path(job["generator"]), work, Path(job["ref_lib"]))
    t0 = time.time()
    try:
        grade_job(g, job["snapshot"])
    except Exception as e:  # never a traceback as a verdict: the stage and the error in one line
        stage = (work / "stage").read_text() if (work / "stage").exists() else "?"
        (work / "traceback.txt").write_text(traceback.format_exc())
        g.error("grader", f"{type(e).__name__} during {stage}: {e} (traceback in {work / 'traceback.txt'})")
    finally:
        procs.kill_tree(os.getpid(), include_self=False)
        procs.reap()
    (work / "done").write_text(f"{time.time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
