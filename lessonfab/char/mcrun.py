"""Run Monte Carlo samples in ngspice with the kit's mismatch models.

A sample is one seed: `setseed <seed>; reset` draws every agauss() of the kit's mismatch
models again from that seed, and one transient follows. A deck runs a list of samples one
after another (one ngspice process; a sample's own parameters, e.g. a setup offset, are
set by alterparam). A sample repeats alone with its seed (tests/test_montecarlo.py), and
as every bench holds the one cell instance, its devices draw in the same order: a seed is
the same silicon in every bench. One sample per transient: many
instances in one deck share every time step and were slower (measured on lab 4's latch
benches: 42 in one deck 69 s, one alone 0.4 s).

A sample whose transient did not reach its end (the PSP models' "timestep too small") is
run again alone with its edges shifted, a smaller step cap or a tighter tolerance
(RETRIES, noted in the run's log); after the last it is an error naming its log, never a
number.
"""
import dataclasses
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..verify.lvs import subckt_ports
from ..verify.tools import pdk, tool
from .corners import CORNERS, Corner
from .spice import cdl_as_spice, models, render, spiceinit

# the kit's mismatch sections of cornerMOSlv.lib (read in place), per corner of ours
SECTIONS = {"typ": "mos_tt_mismatch", "slow": "mos_ss_mismatch"}
# ngspice's default reltol: with the delay benches' 20 ps step cap (mcbench.TMAX_DELAY)
# reltol 1e-3 gave tspc15_x1's clock-to-Q at slow within 0.1 ps of 1e-4; gear integration: with trapezoidal steps the 1 ms
# clock-stop bench stopped on "timestep too small" in the flat hold (4 of 4 samples of
# tspc15_x1 at slow, at a floating master node), with gear none did, in the same time
OPTIONS = "reltol=1e-3 abstol=1e-13 vntol=1e-7 method=gear"

# retries of a sample that did not reach its end: (edge shift ps, step cap factor, options).
# In the 1 ms clock stop a floating master node stopped a sample mid-hold (tspc15_x1 at
# slow, seed 15): shifting the edges did not help there, a smaller step cap or reltol 1e-4 did
RETRIES = ((3, 1.0, None), (0, 0.2, None), (7, 1.0, "reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear"),
           (13, 0.2, "reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear"))
TIMEOUT_S = 3600


class McError(RuntimeError):
    pass


def corner(name: str, nominal: bool = False) -> Corner:
    """Our corner with the kit's mismatch section (or its plain section: the nominal device)."""
    c = CORNERS[name]
    return c if nominal else dataclasses.replace(c, lib=SECTIONS[name])


@dataclass(frozen=True)
class Sample:
    seed: int
    params: tuple = ()        # ((name, value), ...) set by alterparam before the transient


@dataclass
class Bench:
    """One transient: sources (B or PWL lines, may use {params}), loads, .meas lines."""
    name: str
    sources: list
    meas: list
    tstop: float
    tmax: float
    loads: list = field(default_factory=list)    # [(node, farad)]
    params: tuple = ()                          # ((name, default), ...)
    save: tuple = ("q",)
    step: str = "1p"
    options: str = OPTIONS
    elements: list = field(default_factory=list)   # further netlist lines (devices of a bench of its own)


def nodes(ports: list, pins: dict) -> dict:
    """DUT port -> deck node: pins maps our pin names (CLK, D, Q, ...) to nodes; VDD, VSS
    to the supplies; any other port gets its own node."""
    n = {p: f"n_{p.lower()}" for p in ports}
    n.update({"VDD": "vdd", "VSS": "vss"})
    n.update({p: v for p, v in pins.items() if p in n})
    return n


def netlist_line(path: Path) -> str:
    path = Path(path)
    return cdl_as_spice(path.read_text()) if path.suffix == ".cdl" else f".include {path.resolve()}"


def deck(cell: str | None, netlist: Path | None, corner_: Corner, bench: Bench, pins: dict, samples: list) -> str:
    """cell None: no cell, the bench's own elements only."""
    ports = subckt_ports(Path(netlist).read_text(), cell) if cell else []
    return render("mc.sp.j2", cell=cell, title=bench.name, corner=corner_, models=models(corner_),
                  netlist=netlist_line(netlist) if cell else "", elements=bench.elements, options=bench.options, params=bench.params, sources=bench.sources,
                  ports=ports, nodes=nodes(ports, pins), loads=bench.loads, meas=bench.meas,
                  tend=f"{bench.tstop * (1 - 1e-6):.9e}", save=sorted(set(bench.save) | {"vdd"}),
                  samples=samples, step=bench.step, tstop=f"{bench.tstop:.9e}", tmax=f"{bench.tmax:.4e}")


MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+\d.eE]+)")
FAILED = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\s.*failed!?\s*$", re.I)


def parse(out: str) -> dict:
    """seed -> {measure: value or None (failed)} for every sample whose transient reached
    its end (its mc_end measure); others are missing."""
    res, cur, vals = {}, None, {}
    for line in out.splitlines():
        if line.startswith("@@ begin "):
            cur, vals = int(line.split()[2]), {}
        elif line.startswith("@@ end ") and cur is not None:
            if vals.get("mc_end") is not None:
                res[cur] = vals
            cur = None
        elif cur is not None:
            m = MEAS.match(line)
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
            else:
                f = FAILED.match(line)
                if f:
                    vals[f.group(1).lower()] = None
    return res


CPU = {}                 # "cell corner bench" -> ngspice CPU seconds in this process (the cost table)
_LOCK = threading.Lock()


def ngspice(text: str, work: Path, key: str = "", timeout: int = TIMEOUT_S) -> str:
    """Run a deck; returns ngspice's stdout. Its CPU time (from the kernel's rusage of the
    process) is added to CPU[key]."""
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)
    (work / "deck.sp").write_text(text)
    # one thread per ngspice, no spinning at OpenMP barriers (as spice.run_deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk().parent), OMP_NUM_THREADS="1",
               OMP_WAIT_POLICY="PASSIVE")
    with open(work / "stdout.txt", "w") as fo, open(work / "stderr.txt", "w") as fe:
        p = subprocess.Popen([tool("ngspice"), "-b", "deck.sp"], cwd=work, stdout=fo, stderr=fe,
                             stdin=subprocess.DEVNULL, env=env)
        t0 = time.time()
        while True:
            pid, status, ru = os.wait4(p.pid, os.WNOHANG)
            if pid:
                p.returncode = os.waitstatus_to_exitcode(status)
                break
            if time.time() - t0 > timeout:
                p.kill()
                p.wait()
                raise McError(f"ngspice did not finish within {timeout} s: {work}/deck.sp")
            time.sleep(0.02)
    with _LOCK:
        CPU[key] = CPU.get(key, 0.0) + ru.ru_utime + ru.ru_stime
    out, err = (work / "stdout.txt").read_text(), (work / "stderr.txt").read_text()
    (work / "ngspice.log").write_text(out + "\n" + err)
    bad = ("Error on line", "couldn't be loaded", "Unknown model type", "Could not find")
    if any(b in out + err for b in bad):
        raise McError(f"ngspice could not read the deck or the kit's models (PDK_ROOT, PDK?): see {work}/ngspice.log")
    return out


def run(cell: str, netlist: Path, corner_: Corner, make_bench, pins: dict, samples: list, work: Path,
        log: list | None = None) -> dict:
    """make_bench(shift_ps) -> Bench. Returns seed -> measures for every sample; a sample
    that does not converge after the shifts raises McError."""
    name = f"{cell or 'devices'} {corner_.name} {make_bench(0).name}"
    out = parse(ngspice(deck(cell, netlist, corner_, make_bench(0), pins, samples), work, name))
    for s in samples:
        if s.seed in out:
            continue
        for i, (shift, cap, opts) in enumerate(RETRIES):
            b = make_bench(shift)
            b.tmax *= cap
            b.options = opts or b.options
            w = work / f"seed{s.seed}_retry{i}"
            r = parse(ngspice(deck(cell, netlist, corner_, b, pins, [s]), w, name))
            if s.seed in r:
                out[s.seed] = r[s.seed]
                if log is not None:
                    log.append(f"{cell or 'devices'} {corner_.name} {b.name} seed {s.seed}: converged with edges "
                               f"shifted {shift} ps, step cap x{cap}" + (f", {opts}" if opts else ""))
                break
        else:
            raise McError(f"{cell} {corner_.name} seed {s.seed}: transient did not converge (retries {RETRIES}); "
                          f"see {work}/ngspice.log")
    return out
