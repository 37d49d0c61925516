"""NLDM characterisation of a cell at one corner from its extracted netlist.

Conventions (also written into the Liberty header): delays from 50 % of the input
to 50 % of the output; transitions 20-80 %, slew_derate 1; input edges tanh-shaped
(see edges.py). Energy: the charge each instance's own supply delivers over an
output edge's window, times VDD; internal energy of a rising output is that minus
C_load * VDD^2 (what the load takes), of a falling output all of it; the two are then
split evenly between rise_power and fall_power (their sum per cycle is what is measured;
the falling edge alone can be negative, charge returned through the PMOS gate-source
capacitance, and the kit's tables are split evenly too). Input pin
capacitance: the charge the input source delivers over its edge / VDD (Miller charge
included), at the fastest slew and smallest load.
"""
import json
from dataclasses import dataclass
from pathlib import Path

from ..cells import REGISTRY, evaluate
from ..verify.lvs import subckt_ports
from .arcs import arcs, states
from .corners import CORNERS
from .edges import duration, waveform
from .spice import models, render, run_with_retry
from .tables import LOADS_PF, SLEWS_NS

T0 = 0.2e-9           # first edge start, s
SETTLE = 20e-9        # time for the slowest output to settle after its input edge
END_GAP = 0.1e-9     # measure windows end this much before the next edge / the end
PIN_CAP_POINT = (0, 0)  # (slew index, load index) where pin capacitance is read


@dataclass
class Point:
    k: int
    slew: float
    load: float
    nodes: dict
    wave: str
    dir1: str
    dir2: str
    w1: tuple
    w2: tuple


def _half() -> float:
    return duration(max(SLEWS_NS) * 1e-9) + SETTLE


def arc_deck(cell: str, netlist: Path, corner, arc, shift_ps: float,
             slews=SLEWS_NS, loads=LOADS_PF, ports=None) -> tuple:
    """The bench for one arc over slews x loads; returns (deck, points). ports: the
    subcircuit's port order for a cell outside the registry (a kit cell on our bench)."""
    ports = ports or subckt_ports(REGISTRY[cell].cdl.read_text(), cell)
    half = _half()
    t1 = T0 + shift_ps * 1e-12
    t2 = t1 + half
    out_rises_first = arc.positive
    pts = []
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            k = i * len(loads) + j
            nodes = {p: p for p in ports}
            nodes.update({"VDD": f"vdd{k}", "VSS": "vss", arc.pin: f"in{k}", arc.out: f"out{k}"})
            for name, _ in arc.side:
                nodes[name] = f"side{k}_{name}"
            wave = waveform([(t1, s * 1e-9, corner.vdd), (t2, s * 1e-9, 0.0)], 0.0)
            pts.append(Point(k, s * 1e-9, c * 1e-12, nodes, wave,
                             "rise" if out_rises_first else "fall",
                             "fall" if out_rises_first else "rise",
                             (t1, t2 - END_GAP), (t2, t2 + half - END_GAP)))
    side = {n: corner.vdd * v for n, v in arc.side}
    lo, hi = 0.2, 0.8
    deck = render("arcs.sp.j2", cell=cell, pin=arc.pin, out=arc.out, corner=corner,
                  models=models(corner), netlist=netlist, points=pts, ports=ports, side=side,
                  lo=lo, hi=hi, step="1p", tmax="4p", tstop=f"{t2 + half:.4e}")
    return deck, pts


def measure_arc(cell: str, netlist: Path, corner, arc, work: Path, log: list,
                slews=SLEWS_NS, loads=LOADS_PF, ports=None) -> dict:
    pts_box = {}

    def make(shift):
        deck, pts = arc_deck(cell, netlist, corner, arc, shift, slews, loads, ports)
        pts_box["pts"] = pts
        return deck
    m = run_with_retry(make, work, log)
    pts = pts_box["pts"]
    v = corner.vdd
    n_s, n_l = len(slews), len(loads)
    res = {k: [[None] * n_l for _ in range(n_s)] for k in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    caps = {}
    for p in pts:
        i, j = divmod(p.k, n_l)
        for edge, direction in ((1, p.dir1), (2, p.dir2)):
            d, t = m.get(f"d{edge}_{p.k}"), m.get(f"t{edge}_{p.k}")
            vend = m.get(f"vend{edge}_{p.k}")
            want = v if direction == "rise" else 0.0
            if d is None or t is None or vend is None or abs(vend - want) > 0.05 * v:
                raise RuntimeError(f"{cell} {corner.name} {arc.pin}->{arc.out} point {p.k}: output did not "
                                   f"reach its rail (end {vend} V) or a measure failed; see {work}/ngspice.log")
            energy = -m[f"q{edge}_{p.k}"] * v
            if direction == "rise":
                energy -= p.load * v * v
            res[f"cell_{direction}"][i][j] = d * 1e9
            res[f"{direction}_transition"][i][j] = abs(t) * 1e9
            res[f"{direction}_power"][i][j] = energy * 1e12     # pJ
            if (i, j) == PIN_CAP_POINT:
                in_dir = "rise" if (edge == 1) else "fall"
                caps[in_dir] = abs(m[f"qin{edge}_{p.k}"]) / v * 1e12   # pF
    for i in range(n_s):
        for j in range(n_l):
            even = (res["rise_power"][i][j] + res["fall_power"][i][j]) / 2
            res["rise_power"][i][j] = res["fall_power"][i][j] = even
    return {"pin": arc.pin, "out": arc.out, "positive": arc.positive, "side": list(arc.side),
            "conditional": arc.conditional,
            "slews": list(slews), "loads": list(loads), **res, "pin_cap": caps}


def measure_leakage(cell: str, netlist: Path, corner, work: Path, log: list) -> list:
    spec = REGISTRY[cell]
    ports = subckt_ports(spec.cdl.read_text(), cell)
    sts = states(spec)
    insts = []
    for k, st in enumerate(sts):
        nodes = {p: f"n{k}_{p}" for p in ports}
        nodes.update({"VDD": f"vdd{k}", "VSS": "vss"})
        insts.append({"k": k, "nodes": nodes, "inputs": {p: corner.vdd * b for p, b in st}})
    m = run_with_retry(lambda shift: render("leak.sp.j2", cell=cell, corner=corner, models=models(corner),
                                            netlist=netlist, insts=insts, ports=ports), work, log)
    out = []
    for k, st in enumerate(sts):
        i = m.get(f"ileak_{k}")
        if i is None:
            raise RuntimeError(f"{cell} {corner.name}: leakage measure failed; see {work}/ngspice.log")
        out.append({"when": " & ".join(p if b else f"!{p}" for p, b in st),
                    "state": dict(st), "power_pw": abs(i) * corner.vdd * 1e12})
    return out


def characterise(cell: str, netlist: Path, corner_name: str, work: Path) -> dict:
    corner = CORNERS[corner_name]
    spec = REGISTRY[cell]
    log = []
    result = {"cell": cell, "corner": corner_name, "arcs": [], "log": log}
    for a in arcs(spec):
        result["arcs"].append(measure_arc(cell, netlist, corner, a, work / f"{a.pin}_{a.out}", log))
    if spec.has_devices:
        result["leakage"] = measure_leakage(cell, netlist, corner, work / "leak", log)
    caps = {}
    for a in result["arcs"]:
        c = caps.setdefault(a["pin"], {})
        c.update(a["pin_cap"])
    result["pin_caps"] = caps
    return result
