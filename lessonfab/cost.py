"""What verification costs: wall and CPU seconds per stage and per cell.

Every job of the main job runs through timed() in its worker process, which measures
its wall time and the CPU time of the worker and of every tool it waited for (ngspice,
KLayout, Magic, ...). The stage table goes into reports/summary.md; the budget test
(tests/test_zz_budget.py) holds the whole CI run to BUDGET_CPU_S_PER_CELL per cell.
"""
import json
import re
import resource
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# CI has 2 cores and 30 minutes for a library of 30 cells: 2 x 30 x 60 / 30 CPU seconds
# per cell for everything CI does (the main job, the tests, the routed block)
CI_CORES, CI_MINUTES, CI_CELLS = 2, 30, 30
BUDGET_CPU_S_PER_CELL = CI_CORES * CI_MINUTES * 60 / CI_CELLS


def cores() -> int:
    """Cores this process may run on (CI restricts them; os.cpu_count() would not say)."""
    import os
    return max(1, len(os.sched_getaffinity(0)))


def cpu_now() -> float:
    """CPU seconds of this process and of the children it has waited for."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def timed(fn, *args):
    """fn(*args) with 'wall_s' and 'cpu_s' added to its result dict (errors too)."""
    t0, c0 = time.time(), cpu_now()
    try:
        res = fn(*args)
    except Exception as e:
        res = {"error": f"{type(e).__name__}: {e}"}
    res = dict(res)
    res["wall_s"], res["cpu_s"] = round(time.time() - t0, 2), round(cpu_now() - c0, 2)
    return res


CORNER = re.compile(r"_(typ|slow|fast)$")


def stage(kind: str, cell: str, tag: str) -> str:
    """The stage a job belongs to, for the table."""
    corner = CORNER.search(tag)
    c = f" {corner.group(1)}" if corner else ""
    if kind in ("drc", "drc_alone", "drc_batch"):
        return "DRC (kit deck)"
    if kind == "lvs":
        return "LVS (kit deck)"
    if kind == "pex":
        return "extraction (Magic)"
    if kind == "func":
        return "function after extraction"
    if kind == "char":
        return f"characterisation{c}"
    if kind == "constraint":
        return f"setup/hold{c}"
    if kind == "ffbench":
        return "kit comparison benches" if cell.startswith("sg13g2_") else "flip-flop bench (ours)"
    if kind == "pulse":
        return f"clock limits (max CLK slew, min pulse width){c}"
    if kind == "lab3":
        return "lab 3 benches (fmax, retention)"
    if kind == "uniqueness":
        return "kit XOR (uniqueness)"
    return kind


def table(jobs: list, main: dict) -> list:
    """Markdown lines: the stage table and CPU per cell. jobs: [{stage, cell, wall_s, cpu_s}];
    main: {stage: {wall_s, cpu_s}} measured in the main process (not in the pool)."""
    by_stage, by_cell = {}, {}
    for j in jobs:
        s = by_stage.setdefault(j["stage"], [0, 0.0, 0.0])
        s[0] += 1
        s[1] += j["wall_s"]
        s[2] += j["cpu_s"]
        by_cell[j["cell"]] = by_cell.get(j["cell"], 0.0) + j["cpu_s"]
    lines = ["| stage | jobs | wall s (sum over jobs) | CPU s |", "|---|---|---|---|"]
    for name, (n, w, c) in sorted(by_stage.items(), key=lambda kv: -kv[1][2]):
        lines.append(f"| {name} | {n} | {w:.0f} | {c:.0f} |")
    for name, v in main.items():
        lines.append(f"| {name} | - | {v['wall_s']:.0f} | {v['cpu_s']:.0f} |")
    lines += ["", "CPU seconds per cell (every job of the cell; `library` is the kit XOR, kit cells are the "
              "comparison benches):", "", "| cell | CPU s |", "|---|---|"]
    lines += [f"| {c} | {v:.0f} |" for c, v in sorted(by_cell.items(), key=lambda kv: -kv[1])]
    return lines


def record(name: str, wall_s: float, cpu_s: float) -> None:
    """Cost of a run outside the main job (the routed block, the test session), kept
    in build/cost/<name>.json for the summary."""
    d = BUILD / "cost"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{name}.json").write_text(json.dumps({"wall_s": round(wall_s, 1), "cpu_s": round(cpu_s, 1)}))


def recorded() -> dict:
    d = BUILD / "cost"
    return {p.stem: json.loads(p.read_text()) for p in sorted(d.glob("*.json"))} if d.is_dir() else {}


def targets() -> list:
    """The CI budget (issue 11) as an unmet-figure row: a speed target lives in a report,
    not in a timed test (machines are shared and noisy). Measured: the last CI session's
    CPU (build/cost/ci_session.json, written by tests/test_zz_budget.py), else the main
    job's alone (a lower bound of what CI spends)."""
    from .report.unmet import Target
    from .cells import REGISTRY
    n = len(REGISTRY)
    budget = BUDGET_CPU_S_PER_CELL * n
    rec = recorded().get("ci_session")
    if rec and rec["cpu_s"] > 0:
        spent, what = rec["cpu_s"], "CI run (main job and tests)"
    else:
        man = BUILD / "manifest.json"
        if not man.exists():
            spent, what = None, "CI run"
        else:
            spent, what = json.loads(man.read_text())["cost"]["total"]["cpu_s"], "main job alone (tests not yet run)"
    fig = f"CPU of the {what} for {n} cells"
    tgt = f"<= {budget / 60:.0f} CPU-min ({BUDGET_CPU_S_PER_CELL:.0f} s per cell: {CI_CORES} cores x {CI_MINUTES} min)"
    if spent is None:
        return [Target(fig, tgt, "not measured", "-", False, "issue 11")]
    return [Target(fig, tgt, f"{spent / 60:.1f} CPU-min ({spent / n:.0f} s per cell)", "-", spent <= budget, "issue 11")]
