"""Run ngspice on a deck with the kit's models; read .meas results.

A run that hits "Timestep too small" (the PSP models at PWL corners) is retried
with every edge shifted by a few picoseconds; after the last try it is an error,
never a number.
"""
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

from ..verify.tools import pdk, tool
from .corners import Corner

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
SHIFTS_PS = (0, 3, 7, 13)  # retry grid shifts


class SpiceError(RuntimeError):
    pass


def models(corner: Corner) -> str:
    lib = pdk() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return f".lib {lib} {corner.lib}"


def spiceinit(d: Path) -> Path:
    """The kit's .spiceinit beside a deck (it loads the PSP models), with OpenMP held to
    one thread: ngspice evaluates the OSDI models on two threads by default, which costs
    about a quarter more CPU for these small circuits (measured: 0.70 -> 0.54 CPU s per
    flip-flop constraint run) while the main job already runs one ngspice per core."""
    text = (pdk() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    out = d / ".spiceinit"
    out.write_text(text + "\n* lesson-fabric: one OpenMP thread per ngspice (see char/spice.py)\nset num_threads=1\n")
    return out


def run_deck(deck: str, workdir: Path | None = None, timeout: int = 600) -> str:
    d = Path(workdir or tempfile.mkdtemp(prefix="lf_spice_"))
    d.mkdir(parents=True, exist_ok=True)
    spiceinit(d)
    (d / "deck.sp").write_text(deck)
    # one thread per ngspice, and no spinning at OpenMP barriers: the main job runs one
    # ngspice per core already (measured here: 8 runs side by side 10 s each without
    # these, 2 s with them)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk().parent), OMP_NUM_THREADS="1",
               OMP_WAIT_POLICY="PASSIVE")
    p = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                       timeout=timeout, env=env)
    out = p.stdout + p.stderr
    (d / "ngspice.log").write_text(out)
    if "Timestep too small" in out or "timestep too small" in out:
        raise SpiceError(f"timestep too small (see {d}/ngspice.log)")
    if p.returncode != 0 or "Error" in out and "Error on line" in out:
        raise SpiceError(f"ngspice failed (exit {p.returncode}); see {d}/ngspice.log")
    return out


def measures(out: str) -> dict:
    """name -> value from ngspice's .meas output lines ("name = value ...")."""
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+\d.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    for m in re.finditer(r"^(\w+)\s*=\s*failed", out, re.M):
        vals[m.group(1).lower()] = None
    return vals


def render(template: str, **kw) -> str:
    return TEMPLATES.get_template(template).render(**kw)


def run_with_retry(make_deck, workdir: Path, log: list | None = None) -> dict:
    """make_deck(shift_ps) -> deck text. Returns measures; retries on timestep failure."""
    last = None
    for shift in SHIFTS_PS:
        try:
            out = run_deck(make_deck(shift), workdir)
            if shift and log is not None:
                log.append(f"{workdir.name}: converged after shifting edges by {shift} ps")
            return measures(out)
        except SpiceError as e:
            last = e
            if "timestep" not in str(e):
                raise
            if log is not None:
                log.append(f"{workdir.name}: {e}; retrying shifted")
    raise SpiceError(f"{workdir}: no convergence after shifts {SHIFTS_PS} ps: {last}")


def cdl_as_spice(cdl: str) -> str:
    """A CDL schematic as an ngspice netlist: the kit's MOS models are subcircuits."""
    out = []
    for line in cdl.splitlines():
        f = line.split()
        if f and f[0][:1].upper() == "M" and len(f) > 5 and f[5].startswith("sg13_"):
            line = "X" + line
        out.append(line.replace(".ENDS", ".ends"))
    return "\n".join(out) + "\n"
