"""The grader on lab 1: the stub comes from the solution, the solution's student part
draws with rules and template names only (so an edited rule moves its shapes), and the
stub and every bad submission fail on the right check with a one-line message, leaving
the library unchanged. The reference solution is graded in the main job (manifest)."""
import ast
import hashlib
import io
import textwrap
import tokenize
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lessonfab.grade.__main__ import grade
from lessonfab.grade.stub import BEGIN, END, make_stub

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lab1"
LAB1 = ROOT / "labs" / "lab1"


def library_digest() -> str:
    h = hashlib.sha256()
    for p in sorted((ROOT / "lessonfab").rglob("*.py")) + sorted((ROOT / "lessonfab" / "cells").rglob("*.cdl")):
        h.update(p.read_bytes())
    return h.hexdigest()


def git_status() -> str:
    return subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", "lessonfab", "labs", "lib",
                           "tests"], cwd=ROOT, capture_output=True, text=True).stdout


def failed(rep):
    return {c.name: c.message for c in rep.checks if not c.ok}


def student_parts(source: str) -> list:
    """The source lines between the student markers."""
    lines, inside = [], False
    for line in source.splitlines():
        if line.strip() == BEGIN:
            inside = True
        elif line.strip() == END:
            inside = False
        elif inside:
            lines.append(line)
    return lines


def numbers(lines: list) -> list:
    """Numeric literals other than 0, 1, 2 in these lines (comments and strings aside)."""
    toks = tokenize.generate_tokens(io.StringIO(textwrap.dedent("\n".join(lines)) + "\n").readline)
    return [ast.literal_eval(t.string) for t in toks
            if t.type == tokenize.NUMBER and ast.literal_eval(t.string) not in (0, 1, 2)]


def test_stub_is_generated_from_the_solution():
    assert (LAB1 / "stub.py").read_text() == make_stub((LAB1 / "solution.py").read_text())


def test_student_part_has_no_typed_coordinates():
    """Lab 1 draws rectangles from rule(...) and template names only."""
    lines = student_parts((LAB1 / "solution.py").read_text())
    assert any("c.rect(" in l for l in lines) and any("rule(" in l for l in lines)
    assert numbers(lines) == []


def test_the_scan_finds_a_typed_coordinate():
    assert numbers(["    c.rect(L.ACTIV, 0, 270, T.SITE, 1010)"]) == [270, 1010]


def test_an_edited_rule_moves_the_students_shapes():
    import dataclasses
    import runpy
    from lessonfab import rules
    before = sorted((r.x0, r.y0, r.x1, r.y1) for _, r, _ in runpy.run_path(str(LAB1 / "solution.py"))["inv_x1"]().shapes)
    saved = rules.RULES["M1_b"]
    try:
        rules.RULES["M1_b"] = dataclasses.replace(saved, value=saved.value - 30)
        after = sorted((r.x0, r.y0, r.x1, r.y1) for _, r, _ in runpy.run_path(str(LAB1 / "solution.py"))["inv_x1"]().shapes)
    finally:
        rules.RULES["M1_b"] = saved
    assert before != after


# (case, the check that must fail, words its message must hold)
CASES_LAB1 = [
    ("stub", "generator runs", "NotImplementedError"),
    ("raises.py", "generator runs", "raised: RuntimeError"),
    ("loops.py", "generator runs", "did not finish"),
    ("no_file.py", "writes inv_x1.gds", "wrote no inv_x1.gds"),
    ("not_python.py", "generator runs", "is not Python"),
    ("wrong_top.py", "top cell of inv_x1.gds", "expected 'inv_x1'"),
    ("bad_layer.py", "inv_x1: kit layers only", "(255, 0)"),
    ("rule_edited.py", "rule table as the deck", "M1.b (M1_b): table 150, deck 180"),
    ("rule_edited.py", "DRC between taps", "M1.b: Metal1 space at ("),
    ("swapped_pins.py", "LVS against the lab's CDL", "layout net A is schematic net Y"),
]


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    jobs = {c: (LAB1 / "stub.py" if c == "stub" else CASES / c) for c, _, _ in CASES_LAB1}
    before = (library_digest(), git_status())
    with ThreadPoolExecutor(4) as ex:
        futs = {c: ex.submit(grade, "lab1", p, tmp_path_factory.mktemp("lab1"), time_limit_s=10)
                for c, p in jobs.items()}
        reps = {c: f.result() for c, f in futs.items()}
    return reps, before, (library_digest(), git_status())


@pytest.mark.parametrize("case, check, words", CASES_LAB1)
def test_bad_submission_gets_a_clear_verdict(graded, case, check, words):
    rep = graded[0][case]
    f = failed(rep)
    assert not rep.passed and check in f, f
    assert words in f[check] and "\n" not in f[check], f[check]


def test_grading_left_the_library_unchanged(graded):
    _, before, after = graded
    assert before == after


def test_batch_grades_a_folder_and_survives_bad_ones(tmp_path):
    sub = tmp_path / "subs"
    sub.mkdir()
    for name in ("raises.py", "not_python.py", "no_file.py"):
        (sub / name).write_text((CASES / name).read_text())
    out = tmp_path / "scores.csv"
    p = subprocess.run([sys.executable, "-m", "lessonfab.grade", "lab1", "--batch", str(sub), "--csv", str(out)],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stderr
    rows = out.read_text().splitlines()
    assert len(rows) == 4 and all(",0.0,False," in r or ",0.0,False" in r for r in rows[1:]), rows
