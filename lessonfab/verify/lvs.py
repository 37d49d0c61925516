"""The kit's run_lvs.py. It exits 0 on a mismatch, so pass is read from its log."""
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .tools import klayout_tech, python_exe

PASS_LINES = ("Congratulations! Netlists match", "Comparison mode: PASS")


@dataclass
class LvsResult:
    cell: str
    match: bool
    log: Path
    seconds: float
    detail: str = ""


def run_lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path) -> LvsResult:
    # a fresh run directory: the kit's script appends to its logs, and an old run's
    # "don't match" must never be read as this run's verdict
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    cmd = [python_exe(), str(klayout_tech() / "lvs" / "run_lvs.py"), f"--layout={gds}",
           f"--netlist={netlist}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    log = run_dir / "run_lvs.log"
    text = p.stdout + p.stderr
    log.write_text(text)
    match = any(s in text for s in PASS_LINES) and not re.search(r"don't match|do not match|Comparison mode: FAIL", text)
    verdicts = [l.split(" : ")[-1].strip() for l in text.splitlines() if re.search(r"ERROR : |Comparison mode: FAIL", l)]
    detail = "" if match else (verdicts[0] if verdicts else "no verdict in log")
    return LvsResult(topcell, match, log, time.time() - t0, detail)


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
