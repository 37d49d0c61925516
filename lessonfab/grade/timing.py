"""Each lab's reference solution graded once, alone, as a course would grade one
submission: the verdict and the wall time go into the manifest and reports/summary.md."""
import shutil
import time
from pathlib import Path

from .__main__ import ROOT, grade
from .labs import LABS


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
