"""Kit DRC (full deck, --no_density) and LVS (deep mode, flat transistor schematic)
on the merged GDS. Thin wrappers over run_drc.py / run_lvs.py returning typed results."""
import shutil
import subprocess
from pathlib import Path

from ..verify.drc import DrcResult, run_drc
from ..verify.lvs import LvsResult, run_lvs


def drc(gds: Path, top: str, run_dir: Path, cores: int) -> DrcResult:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    return run_drc(gds, top, run_dir, ("--run_mode=deep", f"--mp={cores}"))


def lvs(gds: Path, netlist: Path, top: str, run_dir: Path) -> LvsResult:
    return run_lvs(gds, netlist, top, run_dir, ("--run_mode=deep",))


def write_cdl(odb: Path, masters: Path, out: Path, log: Path) -> Path:
    """OpenROAD write_cdl with fillers (the flow's own 6_final.cdl drops them)."""
    tcl = out.with_suffix(".tcl")
    tcl.write_text(f"read_db {odb}\nwrite_cdl -masters {masters} -include_fillers {out}\nexit\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not out.exists():
        raise RuntimeError(f"write_cdl failed: read {log}")
    return out
