"""Icarus runs of the block testbench: on the RTL (behavioural wrappers), and on the
routed netlist with our cells' Verilog models (lib/lessonfab.v, specify delays)."""
import subprocess
from pathlib import Path

from .design import CASE
from .platform import LIB


def run(sources: list, work: Path, name: str, defines=()) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / f"{name}.vvp"
    log = work / f"{name}.log"
    cmd = ["iverilog", "-g2012", "-gspecify", "-o", str(vvp), *[f"-D{d}" for d in defines],
           str(CASE / "block_tb.v"), *map(str, sources)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        log.write_text(p.stdout + p.stderr)
        return {"ok": False, "detail": f"iverilog failed: read {log}", "log": str(log)}
    q = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    log.write_text(p.stdout + p.stderr + q.stdout + q.stderr)
    last = [l for l in q.stdout.splitlines() if l.startswith(("PASS", "FAILED"))]
    ok = bool(last) and last[-1].startswith("PASS")
    return {"ok": ok, "detail": last[-1] if last else f"no verdict: read {log}", "log": str(log)}


def rtl(work: Path) -> dict:
    return run([CASE / "block.v", CASE / "wrappers_rtl.v"], work, "sim_rtl")


def gate(netlist: Path, work: Path) -> dict:
    return run([netlist, LIB / "lessonfab.v"], work, "sim_gate", defines=("GATE",))
