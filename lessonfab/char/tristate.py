"""Enable and disable arcs of a three-state output (Liberty three_state_enable and
three_state_disable), measured on the extracted netlist; the cell's three_state names
its enable pin (e.g. "!EN": driving while EN = 1).

Enable: the enable pin switches the output on (tanh edge, the table's slew) with the
data input held at 1 (the output rises) or 0 (it falls); the output carries the table's
load and, while released, is held at the opposite rail through R_HOLD, so each enable
starts from a known level (R_HOLD takes < 0.5 % of the drive). Delay 50 % to 50 %,
transition 20-80 %, over the 5 x 5 table; one edge per instance, SETTLE_EN after it.
Disable: the enable pin releases the driven output; the output, at the smallest table
load, is pulled to the opposite rail through R_PULL; the delay runs from the enable pin
at 50 % to the output leaving its driven level by DISABLE_MOVE of VDD (the level read
just before the edge): by then the driving stack is nearly off (its resistance has grown
about tenfold). One value per enable slew (a 1-D table): once released, the output's
further course is the load's, not the cell's. At slow enable edges the stack may let go
before the enable pin reaches 50 %: the delay is then negative, as measured. The enable pin's capacitance: the charge
its source delivers over its rising edge (enable bench) and falling edge (disable bench),
fastest slew, smallest load, / VDD.
No internal energy is given for the enable pin: it is a configuration bit.
"""
from pathlib import Path

from .characterise import END_GAP, LOADED_PF, PIN_CAP_POINT, T0, row_tmax, spec_ports
from .edges import duration, waveform
from .spice import models, render, run_with_retry
from .tables import LOADS_PF, SLEWS_NS

R_HOLD = 1e6
R_PULL = 100e3
DISABLE_MOVE = 0.1
SETTLE_EN = 6e-9      # after the slowest enabling edge; each output is checked to have reached its rail by then


def enable_pin(expr: str) -> tuple:
    """(pin, level that enables) from a three_state expression of one pin ("!EN" or "EN_B")."""
    e = expr.replace(" ", "")
    return (e[1:], 1) if e.startswith("!") else (e, 0)


def _points(cell, corner, slews, loads, r, second_edge: bool):
    """Instances: (data 1, 0) x slews x loads. The enable edge at T0; with second_edge the
    releasing edge once the output has settled, and a short tail after it."""
    spec, ports = spec_ports(cell)
    pin, on = enable_pin(spec.three_state)
    out = spec.outputs[0][0]
    data = [p for p in spec.free_inputs if p != pin]
    t1 = T0
    t2 = t1 + duration(max(slews) * 1e-9) + SETTLE_EN
    tail = duration(max(slews) * 1e-9) + SETTLE_EN / 2
    pts, k = [], 0
    for d in (1, 0):
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                nodes = {p: f"n{k}_{p}" for p in ports}
                nodes.update({"VDD": f"vdd{k}", "VSS": "vss", pin: f"en{k}", out: f"out{k}"})
                held = spec.assign({**{p: d for p in data}, pin: on})
                edges = [(t1, s * 1e-9, corner.vdd * on)]
                if second_edge:
                    edges.append((t2, s * 1e-9, corner.vdd * (1 - on)))
                pts.append({"k": k, "i": i, "j": j, "slew": s * 1e-9, "load": c * 1e-12, "data": d, "r": r,
                            "nodes": nodes, "wave": waveform(edges, corner.vdd * (1 - on)),
                            "held": {p: corner.vdd * v for p, v in held.items() if p != pin},
                            "en_dir": "rise" if on else "fall", "dis_dir": "fall" if on else "rise",
                            "dir": "rise" if d else "fall", "t_end": t2 - END_GAP,
                            "w1": (t1, t2 - END_GAP), "w2": (t2, t2 + tail - END_GAP)})
                k += 1
    return pts, ports, pin, out, (t2 + tail if second_edge else t2)


def measure_tristate(cell: str, netlist: Path, corner, work: Path, log: list, slews=SLEWS_NS, loads=LOADS_PF) -> dict:
    v = corner.vdd
    n_s, n_l = len(slews), len(loads)
    res = {k: [[None] * n_l for _ in range(n_s)] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    caps = {}
    # one deck per enable slew (its instances share every time step: one deck of the whole
    # table ran at the fastest row's step for as long as the slowest row needed, 128 s at slow)
    # and, as the arc benches, the light loads at the fine step, the rest at a coarser one
    groups = [g for g in ([c for c in loads if c < LOADED_PF], [c for c in loads if c >= LOADED_PF]) if g]
    for i, s in enumerate(slews):
        for n, group in enumerate(groups):
            first = list(loads).index(group[0])
            pts, ports, pin, out, tstop = _points(cell, corner, [s], group, R_HOLD, False)
            w = work / "enable" / f"slew{i}" / f"g{n}"
            m = run_with_retry(lambda shift: render("tristate.sp.j2", cell=cell, what="enable", out=out, pin=pin,
                                                    corner=corner, models=models(corner), netlist=netlist,
                                                    points=pts, ports=ports, move=DISABLE_MOVE,
                                                    tstop=f"{tstop:.4e}", tmax=row_tmax(s, n == len(groups) - 1
                                                                                        and group[0] >= LOADED_PF)),
                               w, log)
            for p in pts:
                d, t, vend = m.get(f"d_{p['k']}"), m.get(f"t_{p['k']}"), m.get(f"vend_{p['k']}")
                want = v if p["data"] else 0.0
                if d is None or t is None or vend is None or abs(vend - want) > 0.05 * v:
                    raise RuntimeError(f"{cell} {corner.name} {pin} enable point {p['k']}: {out} did not reach its "
                                       f"rail (end {vend} V) or a measure failed; see {w}/ngspice.log")
                j = first + p["j"]
                res[f"cell_{p['dir']}"][i][j] = d * 1e9
                res[f"{p['dir']}_transition"][i][j] = abs(t) * 1e9
                if (i, j) == PIN_CAP_POINT and p["data"]:
                    caps[p["en_dir"]] = abs(m[f"qin1_{p['k']}"]) / v * 1e12
    dpts, _, _, _, tstop = _points(cell, corner, slews, loads[:1], R_PULL, True)
    md = run_with_retry(lambda shift: render("tristate.sp.j2", cell=cell, what="disable", out=out, pin=pin,
                                             corner=corner, models=models(corner), netlist=netlist, points=dpts,
                                             ports=ports, move=DISABLE_MOVE, tstop=f"{tstop:.4e}"),
                        work / "disable", log)
    dis = {"cell_rise": [None] * n_s, "cell_fall": [None] * n_s}
    for p in dpts:
        d = md.get(f"d_{p['k']}")
        if d is None:   # negative is possible: at slow edges the stack lets go before EN reaches 50 %
            raise RuntimeError(f"{cell} {corner.name} {pin} disable point {p['k']}: no release measured; "
                               f"see {work}/disable/ngspice.log")
        # Liberty: cell_rise is 0 -> Z (the output was low), cell_fall 1 -> Z
        dis["cell_fall" if p["data"] else "cell_rise"][p["i"]] = d * 1e9
        if p["i"] == PIN_CAP_POINT[0] and p["data"]:
            caps[p["dis_dir"]] = abs(md[f"qin2_{p['k']}"]) / v * 1e12
    return {"pin": pin, "out": out, "enable_level": enable_pin(spec_ports(cell)[0].three_state)[1],
            "slews": list(slews), "loads": list(loads), "enable": res, "disable": dis,
            "disable_load": loads[0], "r_hold": R_HOLD, "r_pull": R_PULL, "disable_move": DISABLE_MOVE,
            "pin_cap": caps}
