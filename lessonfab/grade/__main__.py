"""The grader: python -m lessonfab.grade labN GENERATOR [--json OUT] [--keep]
           | labN --batch DIR [--csv OUT]

Each submission is graded in its own process tree (grade/job.py) under an overall time
limit (the lab's grade_limit_s): past it, every process the grading started is killed
and the verdict names the stage it stopped in. The student's generator runs in a
bubblewrap sandbox (grade/sandbox.py). The grader's reference files (our rules, CDL,
verification code, the kit's decks) are hashed when the grader starts and checked
before any check (grade/integrity.py). Temporary work folders are removed unless
--keep. Exit 0 only when every check passes.
"""
import argparse
import csv
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict
from pathlib import Path

from .. import cost
from ..verify.tools import MissingTool, pdk
from . import integrity, procs, sandbox
from .labs import LABS
from .report import ERROR, Check, Report, print_report

ROOT = Path(__file__).resolve().parent.parent.parent
REF_LIB = ROOT / "lib" / "lessonfab_typ_1p20V_25C.lib"   # the shipped library: the reference timing


def _rows(work: Path) -> list:
    f = work / "checks.jsonl"
    rows = []
    if f.exists():
        for line in f.read_text().splitlines():
            try:
                rows.append(Check(**json.loads(line)))
            except (ValueError, TypeError):
                pass   # a line cut by the kill
    return rows


def grade(lab_name: str, gen: Path, work: Path | None = None, time_limit_s: int | None = None,
          ref_lib: Path = REF_LIB, snapshot: dict | None = None, keep: bool = False, **overrides) -> Report:
    """Grade one generator. work: a folder to keep everything in (kept); without it a
    temporary folder, removed unless keep. time_limit_s: the generator's limit;
    overrides: other Lab fields (tests use them to make a tool fail)."""
    t0 = time.time()
    lab = LABS[lab_name]
    rep = Report(lab_name, str(gen), versions=versions())
    try:
        sandbox.bwrap()
        snap = snapshot if snapshot is not None else integrity.snapshot()
    except MissingTool as e:
        rep.add("tools", False, str(e), status=ERROR)
        return rep
    if time_limit_s:
        overrides["time_limit_s"] = time_limit_s
    limit = overrides.get("grade_limit_s", lab.grade_limit_s)
    temp = work is None
    work = Path(work or tempfile.mkdtemp(prefix=f"grade_{lab_name}_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for old in ("checks.jsonl", "stage", "done"):
        (work / old).unlink(missing_ok=True)
    (work / "job.json").write_text(json.dumps({"lab": lab_name, "generator": str(Path(gen).resolve()),
                                               "ref_lib": str(ref_lib), "snapshot": snap, "overrides": overrides}))
    p = subprocess.Popen([sys.executable, "-m", "lessonfab.grade.job", str(work)], cwd=work,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL,
                         stdout=subprocess.DEVNULL, stderr=open(work / "job.log", "w"), start_new_session=True)
    try:
        p.wait(timeout=limit)
        timed_out = False
    except subprocess.TimeoutExpired:
        timed_out = True
    killed = procs.kill_tree(p.pid)   # the job is a subreaper: detached processes are still in its tree
    p.wait()
    rep.checks = _rows(work)
    if timed_out:
        stage = (work / "stage").read_text() if (work / "stage").exists() else "start-up"
        rep.add("overall time limit", False, f"grading stopped after {limit} s (the lab's limit) during {stage}; "
                f"{killed + 1} processes it started were killed")
    elif not (work / "done").exists():
        rep.add("grader", False, f"the grading process ended without a verdict (exit {p.returncode}); "
                f"see {work / 'job.log'}", status=ERROR)
    rep.seconds = round(time.time() - t0, 1)
    if temp and not keep:
        shutil.rmtree(work, ignore_errors=True)
    else:
        rep.versions["work"] = str(work)
    return rep


def versions() -> dict:
    def first(cmd):
        try:
            p = subprocess.run(cmd, capture_output=True, text=True, timeout=20)
            return (p.stdout + p.stderr).strip().splitlines()[0][:80]
        except Exception:
            return "not found"
    try:
        kit = pdk().name
    except Exception:
        kit = "missing"
    return {"klayout": first(["klayout", "-v"]), "ngspice": first(["ngspice", "-v"]),
            "magic": first(["magic", "--version"]), "kit": kit}


def _grade_one(lab, path, snapshot=None, keep=False):
    try:
        return grade(lab, Path(path), snapshot=snapshot, keep=keep)
    except Exception as e:
        r = Report(lab, str(path))
        r.add("grader", False, f"{type(e).__name__}: {e}", status=ERROR)
        return r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lab", choices=sorted(LABS))
    ap.add_argument("generator", nargs="?", type=Path)
    ap.add_argument("--json", type=Path)
    ap.add_argument("--keep", action="store_true", help="keep the temporary work folder (its path is in the JSON)")
    ap.add_argument("--batch", type=Path, help="grade every *.py in this folder")
    ap.add_argument("--csv", type=Path, default=Path("scores.csv"))
    ap.add_argument("--jobs", type=int, default=max(1, cost.cores() // 2))
    a = ap.parse_args(argv)
    try:
        sandbox.bwrap()
        snap = integrity.snapshot()     # the reference files as the grader found them
    except MissingTool as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if a.batch:
        subs = sorted(a.batch.glob("*.py"))
        rows = []
        with ProcessPoolExecutor(a.jobs) as ex:
            futs = {ex.submit(_grade_one, a.lab, s, snap, a.keep): s for s in subs}
            for k, f in enumerate(as_completed(futs), 1):
                rep = f.result()
                failed = [c.name for c in rep.checks if not c.ok]
                print(f"[{k}/{len(subs)}] {futs[f].name}: score {rep.score} "
                      f"{'PASSED' if rep.passed else 'FAILED: ' + ', '.join(failed)} ({rep.seconds} s)", flush=True)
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
    rep = _grade_one(a.lab, a.generator, snap, a.keep)
    print_report(rep)
    if a.json:
        a.json.write_text(json.dumps({**asdict(rep), "score": rep.score, "passed": rep.passed}, indent=1))
    return 0 if rep.passed else 1


if __name__ == "__main__":
    sys.exit(main())
