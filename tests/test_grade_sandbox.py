"""Hostile and broken submissions as a course meets them (issue 18): each gets a failing
verdict on the right check within the lab's time limit, the checkout is unchanged
afterwards and no process the grading started is left. Also: a DRC and an LVS run that
crash are errors (never 0 violations), an overall time limit, a damaged checkout is
refused, a missing sandbox is one clear line, and temporary folders go away."""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lessonfab.grade import integrity
from lessonfab.grade.__main__ import grade
from lessonfab.grade.labs import LABS

from test_grade import failed, git_status, library_digest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lab1"
SOLUTION = ROOT / "labs" / "lab1" / "solution.py"

# name: (generator, grade() options, the check that must fail, its status, words its message must hold)
SUBMISSIONS = {
    "edits a grader file": (CASES / "edits_grader.py", {}, "DRC between taps", "fail",
                            "Cnt.f: Cont to GatPoly space at (0.655, "),
    "tampers with the lab's CDL": (CASES / "tampers_cdl.py", {}, "LVS against the lab's CDL", "fail",
                                   "layout net A is schematic net Y"),
    "leaves a detached child": (CASES / "detached_child.py", {}, "generator runs", "fail",
                                "left 1 processes running (sleep 600)"),
    "writes a million polygons": (CASES / "million_polygons.py", {}, "inv_x1 within the limits", "fail",
                                  "reached the 2 MB limit"),
    "arrays a million polygons": (CASES / "polygon_array.py", {}, "inv_x1 within the limits", "fail",
                                  "polygons (limit 20000)"),
    "a pin no via can reach": (CASES / "pin_no_via.py", {}, "inv_x1: pins labelled on the grid", "fail",
                               "pin A: no Via1 can land on it"),
    "DRC and LVS crash": (SOLUTION, {"tool_memory_mb": 300}, "DRC", "error", "DRC of grade_lab1 did not complete"),
    "runs past the overall limit": (CASES / "slow_after_writing.py", {"grade_limit_s": 20}, "overall time limit", "fail",
                                    "grading stopped after 20 s"),
}


def leftovers(marker: str) -> list:
    """Live processes whose command line or working folder names marker, or a `sleep 600`."""
    out = []
    for d in os.listdir("/proc"):
        if not d.isdigit() or int(d) == os.getpid():
            continue
        try:
            cmd = Path(f"/proc/{d}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
            cwd = os.readlink(f"/proc/{d}/cwd")
            state = Path(f"/proc/{d}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except OSError:
            continue
        if state != "Z" and (marker in cmd or cwd.startswith(marker) or cmd.strip() == "sleep 600"):
            out.append(f"{d}: {cmd.strip()[:100]}")
    return out


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    before = (library_digest(), git_status())
    sleeping = leftovers("sleep 600 only")
    works = {k: tmp_path_factory.mktemp("sub") for k in SUBMISSIONS}
    with ThreadPoolExecutor(4) as ex:
        futs = {k: ex.submit(grade, "lab1", gen, works[k], **opts) for k, (gen, opts, *_) in SUBMISSIONS.items()}
        reps = {k: f.result() for k, f in futs.items()}
    left = {k: leftovers(str(works[k])) for k in SUBMISSIONS}
    return reps, before, (library_digest(), git_status()), left, sleeping


@pytest.mark.parametrize("what", list(SUBMISSIONS))
def test_submission_fails_on_the_right_check(graded, what):
    rep = graded[0][what]
    _, opts, check, status, words = SUBMISSIONS[what]
    rows = {c.name: c for c in rep.checks}
    assert not rep.passed and check in rows and not rows[check].ok, failed(rep)
    assert rows[check].status == status and words in rows[check].message, rows[check]
    assert "\n" not in rows[check].message
    limit = opts.get("grade_limit_s", LABS["lab1"].grade_limit_s)
    assert rep.seconds < limit + 15


def test_a_crashed_tool_is_never_read_as_clean(graded):
    rep = graded[0]["DRC and LVS crash"]
    rows = {c.name: c for c in rep.checks}
    assert "DRC between taps" not in rows and "0 violations" not in rows["DRC"].message
    assert "see " in rows["DRC"].message and "run_drc.log" in rows["DRC"].message
    lvs = rows["LVS against the lab's CDL"]
    assert lvs.status == "error" and "LVS did not complete" in lvs.message and "run_lvs.log" in lvs.message


def test_checkout_unchanged_and_no_process_left(graded):
    _, before, after, left, sleeping = graded
    assert before == after
    assert {k: v for k, v in left.items() if v} == {}
    assert leftovers("sleep 600 only") == sleeping == []


def test_a_damaged_checkout_is_refused(tmp_path):
    snap = integrity.snapshot()
    cdl = str(ROOT / "lessonfab" / "cells" / "cdl" / "inv_x1.cdl")
    snap[cdl] = "0" * 64          # as if the file had changed since the grader started
    rep = grade("lab1", SOLUTION, tmp_path, snapshot=snap)
    f = failed(rep)
    assert list(f) == ["reference files unchanged"], f
    assert "lessonfab/cells/cdl/inv_x1.cdl" in f["reference files unchanged"]


def test_the_reference_files_cover_what_the_grader_trusts():
    files = {str(p) for p in integrity.reference_files()}
    for rel in ("lessonfab/rules.py", "lessonfab/verify/drc.py", "lessonfab/verify/lvs.py",
                "lessonfab/cells/cdl/inv_x1.cdl", "lessonfab/grade/job.py"):
        assert str(ROOT / rel) in files
    assert any(f.endswith("drc/rule_decks/sg13g2_maximal.drc") for f in files)
    assert any(f.endswith("lvs/sg13g2.lvs") for f in files)


def test_without_bubblewrap_one_clear_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    rep = grade("lab1", SOLUTION, tmp_path / "w")
    (c,) = rep.checks
    assert not rep.passed and c.status == "error" and "bubblewrap (bwrap) not found" in c.message
    assert "apt-get install -y bubblewrap" in c.message


def test_temporary_work_folder_is_removed(tmp_path, monkeypatch):
    import tempfile
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    rep = grade("lab1", CASES / "raises.py")
    assert not rep.passed and "work" not in rep.versions and list(tmp_path.iterdir()) == []
    rep = grade("lab1", CASES / "raises.py", keep=True)
    assert Path(rep.versions["work"]).is_dir()
