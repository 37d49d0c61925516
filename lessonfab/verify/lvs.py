"""The kit's run_lvs.py. It exits 0 on a mismatch, so pass is read from its log.

A run counts only when it completed: run_lvs.py's exit status 0, its summary's
outcome line, KLayout's own LVS log with its verdict and its closing run-time line,
and the comparison database (.lvsdb) and extracted netlist present. Anything else is
an LvsIncomplete naming the log. A mismatch is described from the comparison's own
cross-reference (unmatched nets and devices, nets paired under other names).
"""
import json
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from .limited import run_limited
from .tools import klayout_tech, python_exe

TIME_LIMIT_S = 600
MEMORY_MB = 8192
OUTCOME = re.compile(r"Comparison mode: (PASS|FAIL)")
LAYOUT_VERDICT = {"INFO : Congratulations! Netlists match.": True, "ERROR : Netlists don't match": False}
DONE_LINE = "LVS Total Run time"
XREF = Path(__file__).with_name("lvsdb_xref.py")


class LvsIncomplete(RuntimeError):
    def __init__(self, message: str, log: Path | None = None):
        super().__init__(message)
        self.log = log


@dataclass
class LvsResult:
    cell: str
    match: bool
    log: Path
    seconds: float
    detail: str = ""
    extracted: Path | None = None


def completed(run_dir: Path, gds: Path, ran) -> tuple:
    """(match, lvsdb, extracted netlist) of a completed run, or LvsIncomplete naming the log."""
    log = run_dir / "run_lvs.log"
    stem = Path(gds).name.split(".")[0]
    klog, db, ext = run_dir / f"{stem}.log", run_dir / f"{stem}.lvsdb", run_dir / f"{stem}_extracted.cir"
    why = []
    if ran.timed_out or ran.returncode != 0:
        why.append(ran.how)
    outcome = OUTCOME.findall(ran.output)
    if not outcome:
        why.append("no 'Comparison mode: PASS/FAIL' outcome in its summary")
    text = klog.read_text(errors="replace") if klog.exists() else ""
    verdicts = [v for line, v in LAYOUT_VERDICT.items() if line in text]
    if DONE_LINE not in text or len(verdicts) != 1:
        why.append(f"{klog.name} has no verdict and closing '{DONE_LINE}' line")
    for f in (db, ext):
        if not f.exists() or not f.stat().st_size:
            why.append(f"no {f.name}")
    if not why and verdicts[0] != (outcome[-1] == "PASS"):
        why.append("its summary and KLayout's log disagree")
    if why:
        raise LvsIncomplete(f"LVS did not complete: {'; '.join(why)}; see {log}", log)
    return verdicts[0], db, ext


def describe(lvsdb: Path, limit: int = 6) -> str:
    """The comparison's own account of a mismatch, in one line."""
    ran = run_limited([python_exe(), str(XREF), str(lvsdb)], 120, 4096)
    try:
        circuits = json.loads(ran.output.strip().splitlines()[-1])
    except (ValueError, IndexError):
        return f"the comparison database could not be read ({ran.how})"
    parts = []
    for c in circuits:
        for it in c["items"]:
            lay, sch = it["layout"], it["schematic"]
            if lay and sch and it["status"] in ("Match", "MatchWithWarning"):
                parts.append(f"layout {it['kind']} {lay} is schematic {it['kind']} {sch}")
            elif lay and sch:
                parts.append(f"layout {it['kind']} {lay} vs schematic {sch}: {it['status']}")
            elif lay:
                parts.append(f"layout {it['kind']} {lay} has no partner in the schematic")
            else:
                parts.append(f"schematic {it['kind']} {sch} has no partner in the layout")
        if not c["items"] and c["status"] not in ("Match", "MatchWithWarning"):
            parts.append(f"circuit {c['layout'] or c['schematic']}: {c['status']}")
    parts = list(dict.fromkeys(parts))
    more = f" and {len(parts) - limit} more" if len(parts) > limit else ""
    return "; ".join(parts[:limit]) + more if parts else "the comparison names no unmatched object"


def run_lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path, extra: tuple = (),
            time_limit_s: int = TIME_LIMIT_S, memory_mb: int = MEMORY_MB) -> LvsResult:
    """extra: more run_lvs.py options (a block's deep mode)."""
    # a fresh run directory: the kit's script appends to its logs, and an old run's
    # "don't match" must never be read as this run's verdict
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    cmd = [python_exe(), str(klayout_tech() / "lvs" / "run_lvs.py"), f"--layout={gds}",
           f"--netlist={netlist}", f"--topcell={topcell}", f"--run_dir={run_dir}", *extra]
    ran = run_limited(cmd, time_limit_s, memory_mb)
    log = run_dir / "run_lvs.log"
    log.write_text(ran.output)
    match, db, ext = completed(run_dir, gds, ran)
    detail = "" if match else describe(db)
    return LvsResult(topcell, match, log, time.time() - t0, detail, ext)


def subckt_ports(cdl_text: str, name: str) -> list:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*)$", cdl_text, re.M | re.I)
    if not m:
        raise ValueError(f"no .SUBCKT {name} in netlist")
    return m.group(1).split()


def context_netlist(top: str, order: list, cdl: dict) -> str:
    """Schematic of a row of cells (left to right), each from its hand-written CDL;
    the taps in the row tie the bulk nets of the others."""
    ports = {}
    for name in order:
        ports[name] = subckt_ports(cdl[name], name)
    top_ports = sorted({p for ps in ports.values() for p in ps})
    lines = [f"* {top}: {' | '.join(order)}"]
    lines += [cdl[n].strip() for n in dict.fromkeys(order)]
    lines.append(f".SUBCKT {top} {' '.join(top_ports)}")
    lines += [f"X{i} {' '.join(ports[n])} {n}" for i, n in enumerate(order)]
    lines += [".ENDS", ""]
    return "\n".join(lines)
