"""The grader: the reference passes, the stub and every bad submission fail on the
right check with a one-line message, and nothing in the library changes."""
import hashlib
import subprocess
import sys
from pathlib import Path

import pytest

from lessonfab.grade.__main__ import grade
from lessonfab.grade.stub import make_stub

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lab1"
LAB1 = ROOT / "labs" / "lab1"


def library_digest() -> str:
    h = hashlib.sha256()
    for p in sorted((ROOT / "lessonfab").rglob("*.py")) + sorted((ROOT / "lessonfab" / "cells").rglob("*.cdl")):
        h.update(p.read_bytes())
    return h.hexdigest()


def failed(rep):
    return {c.name: c.message for c in rep.checks if not c.ok}


def test_stub_is_generated_from_the_solution():
    assert (LAB1 / "stub.py").read_text() == make_stub((LAB1 / "solution.py").read_text())


def test_reference_solution_passes(tmp_path):
    rep = grade("lab1", LAB1 / "solution.py", tmp_path)
    assert rep.passed, failed(rep)


def test_stub_fails_clearly(tmp_path):
    rep = grade("lab1", LAB1 / "stub.py", tmp_path)
    f = failed(rep)
    assert not rep.passed and "NotImplementedError" in f["generator runs"]


@pytest.mark.parametrize("case, check, words", [
    ("raises.py", "generator runs", "raised: RuntimeError"),
    ("loops.py", "generator runs", "did not finish"),
    ("no_file.py", "writes its GDS", "wrote no inv_x1.gds"),
    ("not_python.py", "generator runs", "is not Python"),
    ("wrong_top.py", "top cell", "expected 'inv_x1'"),
    ("bad_layer.py", "kit layers only", "(255, 0)"),
    ("rule_edited.py", "rule table as the deck", "M1.b (M1_b): table 150, deck 180"),
    ("swapped_pins.py", "LVS against the lab's CDL", "do not match"),
])
def test_bad_submission_gets_a_clear_verdict(tmp_path, case, check, words):
    before = library_digest()
    rep = grade("lab1", CASES / case, tmp_path, time_limit_s=10)
    f = failed(rep)
    assert not rep.passed and check in f, f
    assert words in f[check] and "\n" not in f[check], f[check]
    assert library_digest() == before


def test_batch_grades_a_folder_and_survives_bad_ones(tmp_path):
    sub = tmp_path / "subs"
    sub.mkdir()
    for name in ("raises.py", "not_python.py", "no_file.py"):
        (sub / name).write_text((CASES / name).read_text())
    (sub / "good.py").write_text((LAB1 / "solution.py").read_text())
    out = tmp_path / "scores.csv"
    p = subprocess.run([sys.executable, "-m", "lessonfab.grade", "lab1", "--batch", str(sub), "--csv", str(out)],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stderr
    rows = out.read_text().splitlines()
    assert len(rows) == 5 and any(r.startswith("good.py,1.0,True") for r in rows), rows
