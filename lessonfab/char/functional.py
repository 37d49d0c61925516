"""Functional check after extraction: the extracted netlist in ngspice against the
cell's Verilog model in Icarus, on the same vectors.

Combinational cells: every input combination in Gray order and back to the start,
so each input toggles both ways; each held PERIOD, sampled END_GAP before the next
change; a sample above 80 % VDD reads 1, below 20 % reads 0, else X (a failure).
Tie cells: the output's DC level must be within TIE_MARGIN of its rail.
Tap and fill: no devices in the extracted netlist and supply current below LEAK_BOUND.
"""
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import REGISTRY, evaluate
from ..verify.lvs import subckt_ports
from ..verify.tools import tool
from .corners import CORNERS
from .edges import waveform
from .spice import models, render, run_with_retry

PERIOD = 2e-9
SAMPLE_BEFORE = 0.1e-9
SLEW = 0.1e-9
LOAD = 10e-15
TIE_MARGIN = 0.05      # fraction of VDD
LEAK_BOUND = 1e-12     # A, tap and fill cells


@dataclass
class FuncResult:
    cell: str
    corner: str
    ok: bool
    spice: list = field(default_factory=list)    # sampled outputs, per vector: {out: '0'|'1'|'x'}
    verilog: list = field(default_factory=list)
    detail: str = ""


def vectors(inputs) -> list:
    n = len(inputs)
    gray = [k ^ (k >> 1) for k in range(2 ** n)] + [0]
    return [{p: (g >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)} for g in gray]


def _level(v: float, vdd: float) -> str:
    return "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x"


def spice_samples(cell, netlist, corner, vecs, work, log) -> tuple:
    spec = REGISTRY[cell]
    ports = subckt_ports(spec.cdl.read_text(), cell)
    outs = [o for o, _ in spec.outputs]
    samples = [(k + 1) * PERIOD - SAMPLE_BEFORE for k in range(len(vecs))]
    tstop = len(vecs) * PERIOD

    def make(shift):
        waves = {}
        for p in spec.inputs:
            edges = []
            for k in range(1, len(vecs)):
                if vecs[k][p] != vecs[k - 1][p]:
                    edges.append((k * PERIOD + shift * 1e-12, SLEW, corner.vdd * vecs[k][p]))
            waves[p] = waveform(edges, corner.vdd * vecs[0][p])
        nodes = {p: p for p in ports}
        nodes.update({"VDD": "vdd", "VSS": "vss"})
        return render("func.sp.j2", cell=cell, corner=corner, models=models(corner), netlist=netlist,
                      waves=waves, ports=ports, nodes=nodes, outputs=outs, samples=samples,
                      period=PERIOD, slew=SLEW, load=LOAD, tstop=tstop)
    m = run_with_retry(make, work, log)
    got = []
    for k in range(len(vecs)):
        got.append({o: _level(m[f"s_{o.lower()}_{k}"], corner.vdd) for o in outs})
    return got, m


def verilog_samples(cell, vecs, work: Path) -> list:
    spec = REGISTRY[cell]
    outs = [o for o, _ in spec.outputs]
    ports = list(spec.inputs) + outs
    steps, t_prev = [], 0
    for k, v in enumerate(vecs):
        t_set = k * round(PERIOD * 1e12)
        t_sample = (k + 1) * round(PERIOD * 1e12) - round(SAMPLE_BEFORE * 1e12)
        if k:
            steps.append({"wait": t_set - t_prev, "set": v, "sample": None})
            t_prev = t_set
        steps.append({"wait": t_sample - t_prev, "set": {}, "sample": k})
        t_prev = t_sample
    tb = render("tb.v.j2", cell=cell, inputs=spec.inputs, outputs=outs, ports=ports,
                first=vecs[0], steps=steps)
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text(tb)
    p = subprocess.run([tool("iverilog"), "-o", "tb.vvp", "tb.v", str(spec.verilog)], cwd=work,
                       capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"{spec.verilog}: iverilog failed: {p.stderr.strip().splitlines()[0]}")
    p = subprocess.run([tool("vvp"), "-n", "tb.vvp"], cwd=work, capture_output=True, text=True)
    got = []
    for line in p.stdout.splitlines():
        f = line.split()
        if f and f[0] == "S":
            got.append(dict(zip(outs, [x.lower() for x in f[2:]])))
    return got


def check(cell: str, netlist: Path, corner_name: str, work: Path) -> FuncResult:
    corner = CORNERS[corner_name]
    spec = REGISTRY[cell]
    log = []
    if spec.kind in ("tap", "fill"):
        text = Path(netlist).read_text()
        devices = [l for l in text.splitlines() if l[:1] and l[0].upper() in "XMRD"]
        m = run_with_retry(lambda s: render("func.sp.j2", cell=cell, corner=corner, models=models(corner),
                                            netlist=netlist, waves={}, ports=subckt_ports(spec.cdl.read_text(), cell),
                                            nodes={"VDD": "vdd", "VSS": "vss"}, outputs=[], samples=[],
                                            period=PERIOD, slew=SLEW, load=LOAD, tstop=PERIOD), work, log)
        i = abs(m.get("isupply") or 0.0)
        ok = not devices and i < LEAK_BOUND
        return FuncResult(cell, corner_name, ok, detail=f"{len(devices)} devices, supply current {i:.3e} A "
                                                        f"(bound {LEAK_BOUND:.0e} A)")
    vecs = vectors(spec.inputs)
    sp, m = spice_samples(cell, netlist, corner, vecs, work / "spice", log)
    if spec.kind == "tie":
        out, fn = spec.outputs[0]
        v = m[f"s_{out.lower()}_0"]
        want = corner.vdd * evaluate(fn, {})
        vl = verilog_samples(cell, vecs, work / "verilog")
        ok = abs(v - want) <= TIE_MARGIN * corner.vdd and vl and vl[0][out] == str(evaluate(fn, {}))
        return FuncResult(cell, corner_name, bool(ok), sp, vl, f"{out} = {v:.4f} V (rail {want:.2f} V)")
    vl = verilog_samples(cell, vecs, work / "verilog")
    bad = [k for k, (a, b) in enumerate(zip(sp, vl)) if a != b]
    ok = len(sp) == len(vl) == len(vecs) and not bad
    detail = "" if ok else f"vectors {bad} differ: spice {[sp[k] for k in bad]} verilog {[vl[k] for k in bad if k < len(vl)]}"
    return FuncResult(cell, corner_name, ok, sp, vl, detail)
