"""Monte Carlo of the storage cells and the configured multiplexers under the kit's
mismatch models (issue 17).

    python -m lessonfab.char.montecarlo [--cells A B] [--corners typ slow] [-n 200]
           [--seed 1] [--jobs 8] [--chunk 10] [--netlist F --cell A] [--seeds 17 42]

Per cell (every registry cell of kind "seq" or "latch", and every configured multiplexer:
kind "logic" with configuration inputs, cfgmux2_x1 and cfgmux4_x1; on its extracted netlist
build/pex/<cell>/<cell>_c.spice) and corner (typ: mos_tt_mismatch, slow: mos_ss_mismatch,
read in place from cornerMOSlv.lib): the nominal device once (the plain section), then N
samples, sample i drawn from seed (seed + i) by ngspice's own setseed: --seeds S repeats
sample S alone and prints its figures (the same figures; a setup to its search's
resolution, as a chunk's trial period can grow for another sample's widened bracket). The benches of a kind are in kinds() (flip-flops
char/mcff.py, latches char/mclatch.py, configured multiplexers char/mcmux.py); each runs on chunks of samples, the chunks in
parallel (--jobs ngspice at a time), progress on stderr. Results: build/montecarlo/
<cell>_<corner>.json (every sample's figures with its seed); reports/montecarlo.md is
written from them by lessonfab.report.montecarlo.
"""
import argparse
import json
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import cost
from ..cells import REGISTRY

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build"
OUT = BUILD / "montecarlo"
N_DEFAULT = 200          # issue 17: N >= 200
N_CI = 12                # the test size (tests/test_montecarlo.py): it still catches both damaged keepers
                         # and cfgmux2_x1's transmission gate without its PMOS (3 of 12)
SEED = 1
CHUNK = 10
CORNERS = ("typ", "slow")


@dataclass(frozen=True)
class Job:
    """One bench: fn(cell, net, corner, seeds, work, log, nominal=, **ctx) -> {seed: figures}."""
    name: str
    fn: object
    corners: tuple = CORNERS
    cost: float = 1.0          # relative run time, to start the long ones first


def kinds() -> dict:
    from . import mcff, mclatch, mcmux
    return {"seq": mcff.jobs, "latch": mclatch.jobs, "mux": mcmux.jobs}


def bench_kind(cell: str) -> str | None:
    """The benches a registry cell takes (a key of kinds()): its kind for a flip-flop or a
    latch, "mux" for a configured multiplexer (mcmux.configured), None for the rest."""
    from .mcmux import configured
    s = REGISTRY.get(cell)
    if s is None:
        return None
    if configured(cell):
        return "mux"
    return s.kind if s.kind in kinds() else None


def cells() -> list:
    """Every registry cell the bench knows how to run."""
    return [n for n in REGISTRY if bench_kind(n)]


def netlist(cell: str) -> Path:
    p = BUILD / "pex" / cell / f"{cell}_c.spice"
    if not p.exists():
        raise FileNotFoundError(f"{p}: no extracted netlist of {cell} (run the main job: make)")
    return p.resolve()


class Progress:
    def __init__(self, total: int, quiet: bool = False):
        self.total, self.done, self.t0, self.quiet = total, 0, time.time(), quiet
        self.lock = threading.Lock()

    def step(self, what: str):
        with self.lock:
            self.done += 1
            if not self.quiet:
                el = time.time() - self.t0
                eta = el / self.done * (self.total - self.done)
                print(f"[{self.done}/{self.total}] {what} ({el:.0f} s, ~{eta:.0f} s left)", file=sys.stderr, flush=True)


def run_cells(names: list, corners=CORNERS, n: int = N_DEFAULT, seed: int = SEED, jobs: int = 8,
              chunk: int = CHUNK, nets: dict | None = None, work: Path = OUT / "work", out: Path | None = OUT,
              only: tuple | None = None, quiet: bool = False) -> dict:
    """Results {(cell, corner): result dict}; each also written to out/<cell>_<corner>.json
    (unless out is None). nets: cell -> netlist (default: the main job's extraction);
    only: the job names to run (default all of the kind's)."""
    nets = nets or {c: netlist(c) for c in names}
    t0, c0 = time.time(), cost.cpu_now()
    from .mcrun import CPU
    CPU.clear()
    seeds = list(range(seed, seed + n))
    plan = {}
    for cell in names:
        kind = bench_kind(cell) if cell in REGISTRY else "seq"
        for corner in corners:
            js = [j for j in kinds()[kind](cell, corner) if corner in j.corners and (only is None or j.name in only)]
            plan[cell, corner] = js
    res = {k: {"cell": k[0], "corner": k[1], "n": n, "seed": seed, "nominal": {}, "samples": {s: {} for s in seeds},
               "log": [], "context": {}} for k in plan}
    from .mcff import fmax_ghz
    for (cell, corner), r in res.items():
        f = fmax_ghz(cell, corner, BUILD) if cell in REGISTRY and nets[cell] == netlist(cell) else None
        if f and any(j.name == "capture_fmax" for j in plan[cell, corner]):
            r["context"]["fmax_ghz"] = f
    prog = Progress(sum(len(js) for js in plan.values()) * (1 + -(-n // chunk)), quiet)
    with ThreadPoolExecutor(jobs) as ex:
        # the nominal device first: its setup centres the samples' first brackets
        futs = {ex.submit(_nominal, cell, corner, j, nets[cell], work, res[cell, corner]): (cell, corner, j)
                for (cell, corner), js in plan.items() for j in js}
        for f in as_completed(futs):
            cell, corner, j = futs[f]
            res[cell, corner]["nominal"].update(f.result()[0])
            prog.step(f"{cell} {corner} {j.name} nominal")
        tasks = sorted(((j.cost, cell, corner, j, seeds[i:i + chunk]) for (cell, corner), js in plan.items()
                        for j in js for i in range(0, n, chunk)), key=lambda t: -t[0])
        futs = {ex.submit(_chunk, cell, corner, j, nets[cell], work, res[cell, corner], ss): (cell, corner, j, ss)
                for _, cell, corner, j, ss in tasks}
        for f in as_completed(futs):
            cell, corner, j, ss = futs[f]
            for s, figs in f.result().items():
                res[cell, corner]["samples"][s].update(figs)
            prog.step(f"{cell} {corner} {j.name} seeds {ss[0]}-{ss[-1]}")
    wall, cpu = time.time() - t0, cost.cpu_now() - c0
    from .mcrun import CPU
    for k, r in res.items():
        r["cpu_s"] = {b[len(f"{k[0]} {k[1]} "):]: round(x, 1) for b, x in CPU.items() if b.startswith(f"{k[0]} {k[1]} ")}
        r["samples"] = [dict(seed=s, **f) for s, f in sorted(r["samples"].items())]
        r["section"] = f"{'mos_tt' if k[1] == 'typ' else 'mos_ss'}_mismatch"
        r["netlist"] = str(nets[k[0]])
        r["run"] = {"wall_s": round(wall, 1), "cpu_s": round(cpu, 1), "jobs": jobs, "cells": names,
                    "corners": list(corners)}
        if out is not None:
            out.mkdir(parents=True, exist_ok=True)
            (out / f"{k[0]}_{k[1]}.json").write_text(json.dumps(r, indent=1))
    return res


def _nominal(cell, corner, job, net, work, r):
    log = r["log"]
    figs = job.fn(cell, net, corner, [0], work / cell / corner / job.name / "nominal", log, nominal=True,
                  ctx=r["context"])
    return figs[0], log


def _chunk(cell, corner, job, net, work, r, seeds):
    return job.fn(cell, net, corner, seeds, work / cell / corner / job.name / f"s{seeds[0]}", r["log"],
                  ctx=r["context"], centre=r["nominal"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lessonfab.char.montecarlo", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", nargs="*", help="default: every flip-flop, latch and configured multiplexer of the registry")
    ap.add_argument("--corners", nargs="*", default=list(CORNERS), choices=CORNERS)
    ap.add_argument("-n", type=int, default=N_DEFAULT, help=f"samples (default {N_DEFAULT})")
    ap.add_argument("--seed", type=int, default=SEED, help="first seed: sample i is seed + i")
    ap.add_argument("--seeds", type=int, nargs="*", help="repeat these samples alone; print their figures")
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--chunk", type=int, default=CHUNK)
    ap.add_argument("--netlist", type=Path, help="an extracted netlist of the one cell in --cells")
    ap.add_argument("--no-report", action="store_true")
    a = ap.parse_args(argv)
    names = a.cells or cells()
    bad = [c for c in names if bench_kind(c) is None]
    if bad:
        print(f"error: not a flip-flop, latch or configured multiplexer of the registry: {', '.join(bad)}",
              file=sys.stderr)
        return 2
    try:
        nets = {names[0]: a.netlist.resolve()} if a.netlist else {c: netlist(c) for c in names}
        if a.netlist and (len(names) != 1 or not a.netlist.exists()):
            raise FileNotFoundError(f"{a.netlist}: --netlist needs one existing file and one cell in --cells")
    except FileNotFoundError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if a.seeds:     # repeat samples alone: each seed its own run
        for s in a.seeds:
            r = run_cells(names, a.corners, 1, s, 1, 1, nets, work=OUT / "repeat" / str(s), out=None, quiet=True)
            for (cell, corner), x in r.items():
                print(json.dumps({"cell": cell, "corner": corner, **x["samples"][0]}))
        return 0
    r = run_cells(names, a.corners, a.n, a.seed, a.jobs, a.chunk, nets)
    run = next(iter(r.values()))["run"]
    print(f"Monte Carlo: {len(names)} cells x {len(a.corners)} corners x {a.n} samples in {run['wall_s']:.0f} s "
          f"({run['cpu_s']:.0f} CPU s, {a.jobs} jobs)", file=sys.stderr)
    if not a.no_report and not a.netlist:
        from ..report import montecarlo as report
        from . import sigmavt
        (OUT / "sigmavt.json").write_text(json.dumps(sigmavt.measure(work=OUT / "work" / "sigmavt"), indent=1))
        report.write()
        print(f"wrote {report.OUT.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
