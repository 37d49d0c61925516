"""Each lab's reference solution graded once, alone, as a course would grade one
submission: the verdict and the wall time go into the manifest and reports/summary.md.
targets(): the grading-time goals and the passing solutions, for reports/unmet.md."""
import json
import shutil
import time
from pathlib import Path

from .__main__ import ROOT, grade
from .labs import LABS

# wall time to grade one submission on 8 cores (issue 18)
GOALS_S = {"lab1": 60, "lab2": 120, "lab3": 120}


def solution(lab: str) -> Path:
    return ROOT / "labs" / lab / "solution.py"


def grade_solutions(work: Path, ref_lib: Path) -> dict:
    out = {}
    for lab in LABS:
        shutil.rmtree(work / lab, ignore_errors=True)
        t0 = time.time()
        rep = grade(lab, solution(lab), work / lab, ref_lib=ref_lib)
        out[lab] = {"cell": LABS[lab].cell, "passed": rep.passed, "seconds": round(time.time() - t0, 1),
                    "failed": {c.name: c.message for c in rep.checks if not c.ok}}
    return out


def targets() -> list:
    from ..report.unmet import Target, not_measured
    manifest = ROOT / "build" / "manifest.json"
    grading = json.loads(manifest.read_text()).get("grading", {})   # FileNotFoundError: the provider is unmet
    out = []
    for lab in LABS:
        g = grading.get(lab)
        if g is None:
            out.append(not_measured(f"{lab} reference solution graded", "passes", "-", "issue 18"))
            continue
        out.append(Target(f"{lab} reference solution graded", "passes", "passed" if g["passed"] else
                          "failed: " + ", ".join(g["failed"]), "-", g["passed"], "issue 18"))
        if lab in GOALS_S:
            out.append(Target(f"{lab} grading time, one submission, 8 cores", f"< {GOALS_S[lab]} s",
                              f"{g['seconds']} s", "-", g["seconds"] < GOALS_S[lab], "issue 18, reports/summary.md"))
    return out
