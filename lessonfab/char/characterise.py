"""NLDM characterisation of a cell at one corner from its extracted netlist.

Conventions (also written into the Liberty header): delays from 50 % of the input
to 50 % of the output; transitions 20-80 %, slew_derate 1; input edges tanh-shaped
(see edges.py). Energy: the charge each instance's own supply delivers over an
output edge's window, times VDD; internal energy of a rising output is that minus
C_load * VDD * (its swing over the window) (what the load takes), of a falling output all of it; the two are then
split evenly between rise_power and fall_power (their sum per cycle is what is measured;
the falling edge alone can be negative, charge returned through the PMOS gate-source
capacitance, and the kit's tables are split evenly too). Input pin
capacitance: the charge the input source delivers over its edge / VDD (Miller charge
included), at the fastest slew and smallest load. Pins without arcs (a configured
cell's configuration inputs and complement pins) get the same measure on their own
bench (measure_pin_caps); a three-state output's enable and disable arcs are in
tristate.py.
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
TMAX_PS = (2, 20)    # largest time step: slew/125 within these bounds (2 ps at the fastest input
                     # edges; 20 ps at 2.5 ns moved the delays and transitions by < 0.8 %, measured).
                     # At 4 ps mux2_x1's 16 ps transition into 1 fF (fast) was 2.2 % off a 1 ps
                     # reference and fell with a slower input (issue 15); at 2 ps 0.4 %
# The step a row needs is set by its fastest output edge, the one into the smallest load
# (1 fF): loads from LOADED_PF up run in a deck of their own at a step of slew/50 within
# LOADED_TMAX_PS. Measured against a 1 ps step on xor2_x1 (typ), inv_x1 (slow) and nand2_x1
# (fast): at 10-15 ps the delays and transitions of those loads moved by <= 0.3 % and
# their charges by <= 0.2 % (the 1 fF load by up to 1.4 % at 10 ps), and the row's cost
# halves (its loaded instances no longer step at 4 ps).
LOADED_PF = 0.005
LOADED_TMAX_PS = (10, 15)
SETTLE = 4e-9         # time for an output to settle after its input edge (longer where it did not)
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


EXTERNAL = {}   # cells not in our registry (the kit's, measured on our benches): name -> (CellSpec, ports)


def spec_ports(cell: str) -> tuple:
    """(CellSpec, subckt ports) of one of our cells or of an EXTERNAL one."""
    if cell in EXTERNAL:
        return EXTERNAL[cell]
    spec = REGISTRY[cell]
    return spec, subckt_ports(spec.cdl.read_text(), cell)


def row_tmax(slew_ns: float, loaded: bool = False) -> str:
    if loaded:
        return f"{min(max(slew_ns * 1000 / 50, LOADED_TMAX_PS[0]), LOADED_TMAX_PS[1]):.1f}p"
    return f"{min(max(slew_ns * 1000 / 125, TMAX_PS[0]), TMAX_PS[1]):.1f}p"


def arc_deck(cell: str, netlist: Path, corner, arc, shift_ps: float, slew: float,
             loads=LOADS_PF, settle: float = SETTLE, ports=None) -> tuple:
    """The bench for one arc at one input slew over the loads (one instance per load);
    returns (deck, points). ports: the subcircuit's port order for a cell outside the
    registry (a kit cell on our bench)."""
    ports = ports or spec_ports(cell)[1]
    half = duration(slew * 1e-9) + settle
    t1 = T0 + shift_ps * 1e-12
    t2 = t1 + half
    out_rises_first = arc.positive
    pts = []
    for k, c in enumerate(loads):
        nodes = {p: p for p in ports}
        nodes.update({"VDD": f"vdd{k}", "VSS": "vss", arc.pin: f"in{k}", arc.out: f"out{k}"})
        for name, _ in arc.side:
            nodes[name] = f"side{k}_{name}"
        wave = waveform([(t1, slew * 1e-9, corner.vdd), (t2, slew * 1e-9, 0.0)], 0.0)
        pts.append(Point(k, slew * 1e-9, c * 1e-12, nodes, wave,
                         "rise" if out_rises_first else "fall",
                         "fall" if out_rises_first else "rise",
                         (t1, t2 - END_GAP), (t2, t2 + half - END_GAP)))
    side = {n: corner.vdd * v for n, v in arc.side}
    lo, hi = 0.2, 0.8
    deck = render("arcs.sp.j2", cell=cell, pin=arc.pin, out=arc.out, corner=corner,
                  models=models(corner), netlist=netlist, points=pts, ports=ports, side=side,
                  lo=lo, hi=hi, step="1p", tmax=row_tmax(slew, min(loads) >= LOADED_PF),
                  tstop=f"{t2 + half:.4e}")
    return deck, pts


SETTLE_TRIES = (SETTLE, 4 * SETTLE, 16 * SETTLE)
SETTLED = 0.01    # an edge's window ends with its output this close to its rail (of VDD)


def measure_row(cell: str, netlist: Path, corner, arc, work: Path, log: list, slew: float, loads,
                ports=None) -> list:
    """Measures of one slew row: [(point, measures)], in the order of loads. The output
    must settle to its rail (SETTLED) within the settle time; the loads where it did not
    run again, alone, with a longer one."""
    v = corner.vdd
    done, todo = {}, list(loads)
    for n, settle in enumerate(SETTLE_TRIES):
        box = {}

        def make(shift):
            deck, box["pts"] = arc_deck(cell, netlist, corner, arc, shift, slew, todo, settle, ports)
            return deck
        m = run_with_retry(make, work / f"try{n}" if n else work, log)
        late = []
        for p in box["pts"]:
            if any(m.get(f"vend{e}_{p.k}") is not None and abs(m[f"vend{e}_{p.k}"] - (v if d == "rise" else 0.0))
                   > SETTLED * v for e, d in ((1, p.dir1), (2, p.dir2))):
                late.append(p.load)
            else:   # keep its measures under the load's index in the full row
                j = _load_index(loads, p.load)
                done[j] = (p, {f"{name}_{j}": x for name, _, idx, x in
                               ((*key.rpartition("_"), x) for key, x in m.items()) if idx == str(p.k)})
        if not late:
            out = []
            for j in range(len(loads)):
                p, mm = done[j]
                p.k = j
                out.append((p, mm))
            return out
        log.append(f"{work.name}: output not settled after {settle * 1e9:.0f} ns at loads {late} F; those again, "
                   "longer")
        todo = [c for c in loads if any(abs(c * 1e-12 - x) < 1e-18 for x in late)]
    raise RuntimeError(f"{cell} {corner.name} {arc.pin}->{arc.out} slew {slew} ns: output never reached its rail "
                       f"within {SETTLE_TRIES[-1] * 1e9:.0f} ns; see {work}/ngspice.log")


def _load_index(loads, load_f: float) -> int:
    return min(range(len(loads)), key=lambda j: abs(loads[j] * 1e-12 - load_f))


def measure_arc(cell: str, netlist: Path, corner, arc, work: Path, log: list,
                slews=SLEWS_NS, loads=LOADS_PF, ports=None) -> dict:
    v = corner.vdd
    n_s, n_l = len(slews), len(loads)
    res = {k: [[None] * n_l for _ in range(n_s)] for k in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    caps = {}
    light = [c for c in loads if c < LOADED_PF]
    groups = [g for g in (light, [c for c in loads if c >= LOADED_PF]) if g]
    for i, slew in enumerate(slews):
        row = []
        for n, group in enumerate(groups):   # the light loads at the fine step, the rest coarser
            first = loads.index(group[0])
            for p, m in measure_row(cell, netlist, corner, arc, work / f"slew{i}" / f"g{n}", log, slew, group,
                                    ports):
                k = first + p.k
                row.append((p, {f"{key.rpartition('_')[0]}_{k}": x for key, x in m.items()}, k))
        for p, m, k in row:
            p.k = j = k
            for edge, direction in ((1, p.dir1), (2, p.dir2)):
                d, t = m.get(f"d{edge}_{p.k}"), m.get(f"t{edge}_{p.k}")
                vend = m.get(f"vend{edge}_{p.k}")
                want = v if direction == "rise" else 0.0
                if d is None or t is None or vend is None or abs(vend - want) > 0.05 * v:
                    raise RuntimeError(f"{cell} {corner.name} {arc.pin}->{arc.out} slew {slew} ns load {p.load} F: "
                                       f"output did not reach its rail (end {vend} V) or a measure failed; "
                                       f"see {work}/slew{i}/g*/ngspice.log")
                energy = -m[f"q{edge}_{p.k}"] * v
                if direction == "rise":   # what the supply gave the load over the window
                    energy -= p.load * v * (vend - m[f"vbeg{edge}_{p.k}"])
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
    spec, ports = spec_ports(cell)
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


def measure_pin_caps(cell: str, netlist: Path, corner, pins, work: Path, log: list) -> dict:
    """{pin: {"rise": pF, "fall": pF}} for pins driven alone (complement pins follow),
    the other free inputs held low, outputs at the smallest table load."""
    spec = REGISTRY[cell]
    ports = subckt_ports(spec.cdl.read_text(), cell)
    slew = SLEWS_NS[PIN_CAP_POINT[0]] * 1e-9
    half = duration(slew) + SETTLE
    t1, t2 = T0, T0 + half
    comp_of = dict(spec.complements)
    pair = {**comp_of, **{of: p for p, of in spec.complements}}
    insts = []
    for k, pin in enumerate(pins):
        nodes = {p: f"n{k}_{p}" for p in ports}
        nodes.update({"VDD": f"vdd{k}", "VSS": "vss"})
        held = spec.assign({p: 0 for p in spec.free_inputs})
        other = pair.get(pin)         # its complement (or pair) moves the other way
        insts.append({"k": k, "pin": pin, "nodes": nodes, "comp": other,
                      "wave": waveform([(t1, slew, corner.vdd), (t2, slew, 0.0)], 0.0),
                      "cwave": waveform([(t1, slew, 0.0), (t2, slew, corner.vdd)], corner.vdd),
                      "held": {p: corner.vdd * v for p, v in held.items() if p not in (pin, other)}})
    outs = [o for o, _ in spec.outputs]
    m = run_with_retry(lambda shift: render(
        "pincap.sp.j2", cell=cell, corner=corner, models=models(corner), netlist=netlist, insts=insts,
        ports=ports, outputs=outs, load=LOADS_PF[PIN_CAP_POINT[1]] * 1e-12, slew=slew,
        w1=(t1, t2 - END_GAP), w2=(t2, t2 + half - END_GAP), tstop=f"{t2 + half:.4e}"), work, log)
    caps = {}
    for s_ in insts:
        qr, qf = m.get(f"qr_{s_['k']}"), m.get(f"qf_{s_['k']}")
        if qr is None or qf is None:
            raise RuntimeError(f"{cell} {corner.name}: pin capacitance of {s_['pin']} failed; see {work}/ngspice.log")
        caps[s_["pin"]] = {"rise": abs(qr) / corner.vdd * 1e12, "fall": abs(qf) / corner.vdd * 1e12}
    return caps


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
    if spec.three_state:
        from .tristate import measure_tristate
        result["tristate"] = measure_tristate(cell, netlist, corner, work / "tristate", log)
        caps.setdefault(result["tristate"]["pin"], {}).update(result["tristate"]["pin_cap"])
    rest = [p for p in spec.inputs if p not in caps]
    if rest:
        caps.update(measure_pin_caps(cell, netlist, corner, rest, work / "pincap", log))
    result["pin_caps"] = caps
    return result
