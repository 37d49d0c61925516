"""OpenROAD check_antennas on the routed block (6_final.def with the platform's tech LEF
and our LEF): the kit's antenna ratios (tech LEF ANTENNAAREARATIO / ANTENNADIFFAREARATIO per
layer) against our pins' ANTENNAGATEAREA / ANTENNADIFFAREA (views/antenna.py), with the
diodes repair_antennas placed (the CORE ANTENNACELL macro, cells kind "antenna").

A count is read only from a check that ran: OpenROAD must exit 0, print its net and pin
violation lines (ANT-0002 / ANT-0001) and the Tcl return value; they must agree. tighten()
writes the same tech LEF with every antenna ratio divided by a factor, so the same check
on the same block finds violations (tests/test_block.py): the count is not a constant."""
import re
import subprocess
from pathlib import Path

NET_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
PIN_LINE = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations")
RET_LINE = re.compile(r"^LESSONFAB_CHECK_ANTENNAS (\d+)$", re.M)
RATIO = re.compile(r"^(\s*ANTENNA(?:CUM)?(?:DIFF)?AREARATIO\s+)(.*?)\s*;", re.M)


class CheckFailed(RuntimeError):
    pass


def run(tech_lef: Path, cell_lef: Path, def_file: Path, work: Path) -> dict:
    """{"nets": n, "pins": n, "report": path, "log": path}; raises CheckFailed when the check
    did not complete."""
    work.mkdir(parents=True, exist_ok=True)
    report, log, tcl = work / "antennas.rpt", work / "check_antennas.log", work / "check_antennas.tcl"
    tcl.write_text(f"read_lef {tech_lef}\nread_lef {cell_lef}\nread_def {def_file}\n"
                   f"set n [check_antennas -report_file {report}]\n"
                   "puts \"LESSONFAB_CHECK_ANTENNAS $n\"\nexit\n")
    try:
        p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], capture_output=True,
                           text=True, timeout=600)
    except subprocess.TimeoutExpired as e:
        raise CheckFailed(f"check_antennas did not finish in 600 s: read {log}") from e
    log.write_text(p.stdout + p.stderr)
    nets, pins, ret = NET_LINE.search(p.stdout), PIN_LINE.search(p.stdout), RET_LINE.search(p.stdout)
    if p.returncode != 0 or not (nets and pins and ret):
        raise CheckFailed(f"check_antennas did not complete (exit {p.returncode}, "
                          f"{'no' if not nets else ''} ANT-0002 line): read {log}")
    n = int(nets.group(1))
    if int(ret.group(1)) != n:
        raise CheckFailed(f"check_antennas returned {ret.group(1)} but reported {n} net violations: read {log}")
    return {"nets": n, "pins": int(pins.group(1)), "report": str(report), "log": str(log)}


def tighten(tech_lef: Path, out: Path, factor: float) -> Path:
    """The tech LEF with every antenna area ratio (numbers and PWL values) divided by factor."""
    def scale(m):
        body = m.group(2)
        if body.startswith("PWL"):
            pts = re.sub(r"\(\s*([-\d.eE+]+)\s+([-\d.eE+]+)\s*\)",
                         lambda q: f"( {q.group(1)} {float(q.group(2)) / factor:g} )", body)
            return f"{m.group(1)}{pts} ;"
        return f"{m.group(1)}{float(body) / factor:g} ;"
    text, n = RATIO.subn(scale, tech_lef.read_text())
    if not n:
        raise ValueError(f"{tech_lef}: no antenna ratio to tighten")
    out.write_text(text)
    return out
