"""Kit DRC (full deck, --no_density) and LVS (deep mode, flat transistor schematic)
on the merged GDS. Thin wrappers over run_drc.py / run_lvs.py returning typed results."""
import re
import shutil
import subprocess
import time
from pathlib import Path

from ..verify.drc import DrcResult, run_drc
from ..verify.lvs import PASS_LINES, LvsResult
from ..verify.tools import klayout_tech, python_exe


def drc(gds: Path, top: str, run_dir: Path, cores: int) -> DrcResult:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    return run_drc(gds, top, run_dir, ("--run_mode=deep", f"--mp={cores}"))


def lvs(gds: Path, netlist: Path, top: str, run_dir: Path) -> LvsResult:
    if run_dir.exists():   # the kit's summary also lists errors from older logs in the folder
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    cmd = [python_exe(), str(klayout_tech() / "lvs" / "run_lvs.py"), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    text = p.stdout + p.stderr
    log = run_dir / "run_lvs.log"
    log.write_text(text)
    match = any(s in text for s in PASS_LINES) and not re.search(r"don't match|do not match|Comparison mode: FAIL", text)
    detail = "" if match else next((l.strip() for l in text.splitlines() if "Outcome" in l or "ERROR" in l), "no verdict in log")
    return LvsResult(top, match, log, time.time() - t0, detail)


def write_cdl(odb: Path, masters: Path, out: Path, log: Path) -> Path:
    """OpenROAD write_cdl with fillers (the flow's own 6_final.cdl drops them)."""
    tcl = out.with_suffix(".tcl")
    tcl.write_text(f"read_db {odb}\nwrite_cdl -masters {masters} -include_fillers {out}\nexit\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not out.exists():
        raise RuntimeError(f"write_cdl failed: read {log}")
    return out
