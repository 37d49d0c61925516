"""Run ORFS stage by stage on a design config; time each stage; a failed stage names
itself and the log to read."""
import os
import subprocess
import time
from pathlib import Path

from .platform import BUILD, flow_home

STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")


class StageFailed(RuntimeError):
    pass


def num_cores() -> int:
    """4, or fewer when this process may use fewer cores (CI: 2)."""
    return max(1, min(4, len(os.sched_getaffinity(0))))


def make_vars(config: Path, work: Path) -> list:
    return [f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"NUM_CORES={num_cores()}"]


def run_stage(stage: str, config: Path, work: Path, log_dir: Path) -> float:
    log_dir.mkdir(parents=True, exist_ok=True)
    log = log_dir / f"orfs_{stage}.log"
    t0 = time.time()
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as fh:
        p = subprocess.run(["make", "-C", str(flow_home()), *make_vars(config, work), stage],
                           stdout=fh, stderr=subprocess.STDOUT, env=env)
    if p.returncode != 0:
        raise StageFailed(f"ORFS stage {stage} failed (exit {p.returncode}): read {log} "
                          f"and the stage logs under {work}/logs")
    return time.time() - t0


def run(config: Path, work: Path, stages=STAGES, extra=()) -> dict:
    """Clean and run every stage; {stage: seconds}."""
    subprocess.run(["make", "-C", str(flow_home()), *make_vars(config, work), "clean_all"],
                   capture_output=True)
    times = {}
    for s in stages:
        times[s] = run_stage(s, config, work, work / "stagelogs")
    for cmd in extra:
        times[cmd] = run_stage(cmd, config, work, work / "stagelogs")
    return times


def design_dirs(work: Path, platform: str, design: str = "block", variant: str = "base") -> dict:
    return {k: work / k / platform / design / variant for k in ("results", "logs", "reports", "objects")}
