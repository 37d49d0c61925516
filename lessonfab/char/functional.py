"""Functional check after extraction: the extracted netlist in ngspice against the
cell's Verilog model in Icarus, on the same vectors.

Combinational cells: every input combination in Gray order and back to the start,
so each input toggles both ways; each held PERIOD, sampled END_GAP before the next
change; a sample above 80 % VDD reads 1, below 20 % reads 0, else X (a failure).
Configured cells: the vectors run over the free inputs, each complement pin driven
as the complement of its pair (a configuration latch's Q and QN). A three-state output
is terminated by TERM_OHM to VDD/2: a driven output still reads 0 or 1, a released
one settles to the middle and reads z (between 40 and 60 % VDD), as the model's 1'bz.
Tie cells: the output's DC level must be within TIE_MARGIN of its rail.
Tap and fill: no devices in the extracted netlist and supply current below LEAK_BOUND.
Antenna diode (no function): exactly one device, the kit's dantenna, between VSS and A;
with A at VDD it blocks (A's reverse current below LEAK_BOUND_A, the supply current below
LEAK_BOUND), with A pulled FORWARD_V below VSS it conducts (at least FORWARD_RATIO times
the reverse current; measured 2000-4100x at the three corners):
the diode is there, on A, the right way round, in the extracted netlist.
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
LEAK_BOUND_A = 10e-9   # A, antenna diode reverse current at VDD (measured 0.68 nA at slow, 125 C)
FORWARD_V = 0.8        # V below VSS: the antenna diode forward biased
FORWARD_RATIO = 100    # least forward current at FORWARD_V over the reverse current at VDD
TERM_OHM = 20e3        # three-state outputs: termination to VDD/2 (20 kohm x 10 fF = 0.2 ns)


@dataclass
class FuncResult:
    cell: str
    corner: str
    ok: bool
    spice: list = field(default_factory=list)    # sampled outputs, per vector: {out: '0'|'1'|'x'}
    verilog: list = field(default_factory=list)
    detail: str = ""


def vectors(inputs, spec=None) -> list:
    """Gray-order vectors over inputs (a cell's free inputs, completed by its complements)."""
    n = len(inputs)
    gray = [k ^ (k >> 1) for k in range(2 ** n)] + [0]
    vecs = [{p: (g >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)} for g in gray]
    return [spec.assign(v) for v in vecs] if spec is not None else vecs


def _level(v: float, vdd: float, tristate: bool = False) -> str:
    if tristate and 0.4 * vdd < v < 0.6 * vdd:
        return "z"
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
                      period=PERIOD, slew=SLEW, load=LOAD, tstop=tstop,
                      term=TERM_OHM if spec.three_state else None)
    m = run_with_retry(make, work, log)
    got = []
    for k in range(len(vecs)):
        got.append({o: _level(m[f"s_{o.lower()}_{k}"], corner.vdd, bool(spec.three_state)) for o in outs})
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
    return _run_icarus(cell, tb, work, outs)


def _run_icarus(cell, tb: str, work: Path, outs) -> list:
    spec = REGISTRY[cell]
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


SEQ_PERIOD = 8e-9
# D changes 2.5 ns before an edge (in the low phase) or 2.5 ns after one (in the high
# phase): outside the widest setup/hold window of our flip-flops (tspc15_x1, D falling,
# slow: 1.86 ns, its PMOS pass gate pulls A low slowly); timing itself is checked by the
# characterised setup/hold and their re-simulation.
SEQ_MARGIN = 2.5e-9
SEQ_DATA = (1, 1, 0, 1, 0, 0, 1, 0)   # every transition 0->0, 0->1, 1->1, 1->0


def seq_vectors() -> tuple:
    """(CLK edges, D edges) in s, and sample times: edge k at (k + 1) * SEQ_PERIOD;
    D goes to SEQ_DATA[k] either just after the hold window of edge k - 1 (even k)
    or just before the setup window of edge k (odd k)."""
    clk, d, samples = [], [], []
    for k, bit in enumerate(SEQ_DATA):
        t = (k + 1) * SEQ_PERIOD
        clk += [(t, SLEW, 1), (t + SEQ_PERIOD / 2, SLEW, 0)]
        prev = SEQ_DATA[k - 1] if k else 0
        if bit != prev:
            when = (t - SEQ_PERIOD + SEQ_MARGIN) if k % 2 == 0 and k else (t - SEQ_MARGIN)
            d.append((when, SLEW, bit))
        samples.append(t + SEQ_PERIOD / 2 - SAMPLE_BEFORE)
    return clk, d, samples


# Asynchronous clear (active low), in the same timeline: pulses while CLK is high with
# Q = 1 (after edge 1), while CLK is low with Q = 1 (after edge 6), and one held across
# the rising edge 3 that would capture D = 1; the extra samples read Q during and after
# each pulse. Every release is at least 1.5 ns from a rising edge (recovery/removal are
# characterised apart).
CLEAR_PULSES = ((1, 1.0e-9, 2.0e-9), (6, 5.0e-9, 6.0e-9), (3, -1.0e-9, 1.5e-9))   # (edge, from, to)
CLEAR_SAMPLES = ((1, 1.9e-9), (6, 5.9e-9), (6, 6.5e-9), (3, 1.0e-9), (3, 2.0e-9))


def clear_vectors() -> tuple:
    """(clear pin edges [(t, slew, level)], extra sample times), level 0 = asserted."""
    t = lambda k: (k + 1) * SEQ_PERIOD
    edges = []
    for k, a, b in sorted(CLEAR_PULSES, key=lambda p: t(p[0]) + p[1]):
        edges += [(t(k) + a, SLEW, 0), (t(k) + b, SLEW, 1)]
    return edges, [t(k) + dt for k, dt in CLEAR_SAMPLES]


def check_seq(cell, netlist, corner, work, log) -> FuncResult:
    spec = REGISTRY[cell]
    clk_pin, d_pin, q_pin = spec.seq
    ports = subckt_ports(spec.cdl.read_text(), cell)
    clk, d, samples = seq_vectors()
    rb = []
    if spec.clear:   # the reset is exercised too (held inactive from t = 0 otherwise)
        rb, extra = clear_vectors()
        samples = sorted(samples + extra)
    half = None

    def wave(edges, shift, lvl=0):
        # PWL edges start at their 50 % time minus half the edge length
        from .edges import duration
        h = duration(SLEW) / 2
        return waveform([(t - h + shift * 1e-12, s, corner.vdd * b) for t, s, b in edges], 0.0 if not lvl else corner.vdd)

    def make(shift):
        nodes = {p: p for p in ports}
        nodes.update({"VDD": "vdd", "VSS": "vss"})
        return render("func.sp.j2", cell=cell, corner=corner, models=models(corner), netlist=netlist,
                      waves={clk_pin: wave(clk, shift), d_pin: wave(d, shift),
                             **({spec.clear: wave(rb, shift, 1)} if spec.clear else {})}, ports=ports, nodes=nodes,
                      outputs=[q_pin], samples=samples, period=SEQ_PERIOD, slew=SLEW, load=LOAD,
                      tstop=samples[-1] + SEQ_PERIOD / 2)
    m = run_with_retry(make, work / "spice", log)
    sp = [{q_pin: _level(m[f"s_{q_pin.lower()}_{k}"], corner.vdd)} for k in range(len(samples))]
    # the model sees the same edges (50 % times, in ps)
    steps, t_prev = [], 0
    events = sorted([(round(t * 1e12), clk_pin, b) for t, _, b in clk] + [(round(t * 1e12), d_pin, b) for t, _, b in d]
                    + [(round(t * 1e12), spec.clear, b) for t, _, b in rb]
                    + [(round(t * 1e12), None, k) for k, t in enumerate(samples)])
    for t, pin, val in events:
        steps.append({"wait": t - t_prev, "set": {pin: val} if pin else {}, "sample": None if pin else val})
        t_prev = t
    pins = (clk_pin, d_pin) + ((spec.clear,) if spec.clear else ())
    tb = render("tb.v.j2", cell=cell, inputs=pins, outputs=[q_pin], ports=list(pins) + [q_pin],
                first={clk_pin: 0, d_pin: 0, **({spec.clear: 1} if spec.clear else {})}, steps=steps)
    vl = _run_icarus(cell, tb, work / "verilog", [q_pin])
    bad = [k for k, (a, b) in enumerate(zip(sp, vl)) if a != b]
    ok = len(sp) == len(vl) == len(samples) and not bad
    return FuncResult(cell, corner.name, ok, sp, vl,
                      "" if ok else f"edges {bad} differ: spice {[sp[k] for k in bad]} verilog {[vl[k] for k in bad if k < len(vl)]}")


# Latches: (D, WE) after each step of LATCH_STEP; D never moves within LATCH_MARGIN of a
# WE edge. Opens with WE = 1 (the model's Q is x until the first write); every
# transparent 0 -> 1 and 1 -> 0, a closed latch holding 0 and 1 while D moves, writes of
# a new and of the same value.
LATCH_STEP = 4e-9
LATCH_MARGIN = 2e-9
LATCH_SEQ = ((1, 1), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0), (1, 0), (0, 0),
             (0, 1), (1, 1), (1, 0), (1, 1), (0, 1), (0, 0), (1, 0), (1, 1), (1, 0), (0, 0))


def latch_vectors() -> tuple:
    """(WE edges, D edges) [(50 % time, level)] and sample times: WE moves at the start
    of a step, D LATCH_MARGIN later (so D is also settled LATCH_MARGIN before the next
    WE edge); each step is sampled just before the next one."""
    we, d, samples = [], [], []
    prev_d, prev_we = 0, 0
    for k, (dv, wv) in enumerate(LATCH_SEQ):
        t = (k + 1) * LATCH_STEP
        if wv != prev_we:
            we.append((t, wv))
        if dv != prev_d:
            d.append((t + LATCH_MARGIN, dv))
        prev_d, prev_we = dv, wv
        samples.append(t + LATCH_STEP - SAMPLE_BEFORE)
    return we, d, samples


def check_latch(cell, netlist, corner, work, log) -> FuncResult:
    """The extracted latch in ngspice against its Verilog model on the same (D, WE) edges;
    every output sampled at the end of each step."""
    from .edges import duration
    spec = REGISTRY[cell]
    en, d_pin, _ = spec.seq
    outs = [o for o, _ in spec.outputs]
    ports = subckt_ports(spec.cdl.read_text(), cell)
    we, d, samples = latch_vectors()
    h = duration(SLEW) / 2

    def wave(edges, shift):
        return waveform([(t - h + shift * 1e-12, SLEW, corner.vdd * b) for t, b in edges], 0.0)

    def make(shift):
        nodes = {p: p for p in ports}
        nodes.update({"VDD": "vdd", "VSS": "vss"})
        return render("func.sp.j2", cell=cell, corner=corner, models=models(corner), netlist=netlist,
                      waves={en: wave(we, shift), d_pin: wave(d, shift)}, ports=ports, nodes=nodes,
                      outputs=outs, samples=samples, period=LATCH_STEP, slew=SLEW, load=LOAD,
                      tstop=samples[-1] + LATCH_STEP / 2)
    m = run_with_retry(make, work / "spice", log)
    sp = [{o: _level(m[f"s_{o.lower()}_{k}"], corner.vdd) for o in outs} for k in range(len(samples))]
    steps, t_prev = [], 0
    events = sorted([(round(t * 1e12), en, b) for t, b in we] + [(round(t * 1e12), d_pin, b) for t, b in d]
                    + [(round(t * 1e12), None, k) for k, t in enumerate(samples)])
    for t, pin, val in events:
        steps.append({"wait": t - t_prev, "set": {pin: val} if pin else {}, "sample": None if pin else val})
        t_prev = t
    tb = render("tb.v.j2", cell=cell, inputs=(d_pin, en), outputs=outs, ports=[d_pin, en] + outs,
                first={en: 0, d_pin: 0}, steps=steps)
    vl = _run_icarus(cell, tb, work / "verilog", outs)
    bad = [k for k, (a, b) in enumerate(zip(sp, vl)) if a != b]
    ok = len(sp) == len(vl) == len(samples) and not bad
    return FuncResult(cell, corner.name, ok, sp, vl,
                      "" if ok else f"steps {bad} differ: spice {[sp[k] for k in bad]} verilog {[vl[k] for k in bad if k < len(vl)]}")


def check(cell: str, netlist: Path, corner_name: str, work: Path) -> FuncResult:
    corner = CORNERS[corner_name]
    spec = REGISTRY[cell]
    log = []
    if spec.kind == "seq":
        return check_seq(cell, netlist, corner, work, log)
    if spec.kind == "latch":
        return check_latch(cell, netlist, corner, work, log)
    if spec.kind == "antenna":
        return check_antenna(cell, netlist, corner, work, log)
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
    vecs = vectors(spec.free_inputs, spec)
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


def diode_models() -> str:
    """The kit's diode models (dantenna); corner-free (the corner sections of
    cornerDIO.lib differ only in the Schottky diode's parameters)."""
    from ..verify.tools import pdk
    return f".include {pdk() / 'libs.tech' / 'ngspice' / 'models' / 'diodes.lib'}"


def check_antenna(cell, netlist, corner, work, log) -> FuncResult:
    spec = REGISTRY[cell]
    text = Path(netlist).read_text()
    devices = [l.split() for l in text.splitlines() if l[:1] and l[0].upper() in "XMRD"]
    diode = [d for d in devices if "dantenna" in d]
    if len(devices) != 1 or len(diode) != 1 or diode[0][1:3] != ["VSS", "A"]:
        return FuncResult(cell, corner.name, False, detail=f"extracted devices {[' '.join(d[:4]) for d in devices]}: "
                                                           "want one dantenna from VSS to A")
    ports = subckt_ports(spec.cdl.read_text(), cell)
    deck = "\n".join([f"* {cell}: antenna diode, reverse (A at VDD) and forward (A {FORWARD_V} V below VSS)",
                      models(corner), diode_models(), f".include {netlist}", f".temp {corner.temp}",
                      f"VDD vdd 0 {corner.vdd}", "VSS vss 0 0", f"VREV arev 0 {corner.vdd}", f"VFWD afwd 0 {-FORWARD_V}",
                      "XREV " + " ".join({"A": "arev", "VDD": "vdd", "VSS": "vss"}[p] for p in ports) + f" {cell}",
                      "XFWD " + " ".join({"A": "afwd", "VDD": "vdd", "VSS": "vss"}[p] for p in ports) + f" {cell}",
                      ".meas tran irev avg i(VREV) from=1n to=2n", ".meas tran ifwd avg i(VFWD) from=1n to=2n",
                      ".meas tran isupply avg i(VDD) from=1n to=2n", ".tran 10p 2n", ".end", ""])
    m = run_with_retry(lambda s: deck, work, log)
    irev, ifwd, isup = (abs(m.get(k) or 0.0) for k in ("irev", "ifwd", "isupply"))
    ok = 0 < irev < LEAK_BOUND_A and isup < LEAK_BOUND and ifwd > FORWARD_RATIO * irev
    return FuncResult(cell, corner.name, ok, detail=f"A at VDD: {irev:.3e} A (bound {LEAK_BOUND_A:.0e}); A at "
                                                    f"-{FORWARD_V} V: {ifwd:.3e} A (least {FORWARD_RATIO}x); "
                                                    f"supply {isup:.3e} A")
