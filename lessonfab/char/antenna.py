"""The antenna diode's pin capacitance. A diode pin has no arc, and the transient
charge bench of the other cells (char/characterise.py measure_pin_caps) reads the
dantenna badly: after A rises the kit's diode model goes on drawing microamps for
microseconds (its transit time), so the rising charge came out 9.95 fF and the falling
0.18 fF at typ, and the fast corner's run took 8 minutes (measured). The junction is a
bias-dependent capacitor, so it is measured as one: small-signal C(V) from an AC
analysis at bias points across 0..VDD, and the Liberty's capacitance is the charge it
takes over the swing, (1/VDD) * integral of C(V) dV (Simpson's rule over BIAS_POINTS)."""
from pathlib import Path

from ..cells import REGISTRY
from ..verify.lvs import subckt_ports
from .corners import CORNERS
from .functional import diode_models
from .spice import models, run_with_retry

BIAS_POINTS = 5        # odd, for Simpson's rule; C(V) of a junction is smooth
AC_HZ = 1e6            # far below any corner of a lone diode: the reactance is the capacitance


def pin_cap(cell: str, netlist: Path, corner_name: str, work: Path, log: list) -> dict:
    """{pin: {"rise": pF, "fall": pF}} (equal: a capacitor) for each input of the cell."""
    corner = CORNERS[corner_name]
    spec = REGISTRY[cell]
    ports = subckt_ports(spec.cdl.read_text(), cell)
    v = corner.vdd
    biases = [v * k / (BIAS_POINTS - 1) for k in range(BIAS_POINTS)]
    out = {}
    for pin in spec.inputs:
        lines = [f"* {cell} {corner_name}: small-signal capacitance of {pin} at {BIAS_POINTS} biases",
                 models(corner), diode_models(), f".include {netlist}", f".temp {corner.temp}",
                 f"VDD vdd 0 {v}", "VSS vss 0 0"]
        for k, b in enumerate(biases):
            nodes = {p: f"n{k}_{p}" for p in ports}
            nodes.update({"VDD": "vdd", "VSS": "vss", pin: f"a{k}"})
            lines += [f"VA{k} a{k} 0 dc {b:.4f} ac 1", f"X{k} " + " ".join(nodes[p] for p in ports) + f" {cell}"]
            lines += [f"R{k}_{p} {nodes[p]} 0 1e12" for p in spec.inputs if p != pin]   # other inputs: no float
        lines += [".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        lines += [f"let c{k} = abs(imag(i(VA{k}))) / (2 * pi * {AC_HZ:g})" for k in range(BIAS_POINTS)]
        lines += [f"print c{k}" for k in range(BIAS_POINTS)] + [".endc", ".end", ""]
        m = run_with_retry(lambda s: "\n".join(lines), work / pin, log)
        cs = [m.get(f"c{k}") for k in range(BIAS_POINTS)]
        if any(c is None or c <= 0 for c in cs):
            raise RuntimeError(f"{cell} {corner_name}: capacitance of {pin} not measured ({cs}); "
                               f"see {work / pin}/ngspice.log")
        h = v / (BIAS_POINTS - 1)
        weights = [1] + [4 if k % 2 else 2 for k in range(1, BIAS_POINTS - 1)] + [1]
        mean = sum(w * c for w, c in zip(weights, cs)) * h / 3 / v
        out[pin] = {"rise": mean * 1e12, "fall": mean * 1e12, "c_of_v_pf": [c * 1e12 for c in cs]}
        log.append(f"{pin}: C(V) at {[round(b, 3) for b in biases]} V = {[round(c * 1e15, 3) for c in cs]} fF")
    return out


def leakage(cell: str, netlist: Path, corner_name: str, work: Path, log: list) -> list:
    """Static power per input state (pW), from every source: a diode's reverse current
    flows from the net driving A, not from VDD, so the combinational bench's VDD current
    (char/characterise.py measure_leakage) reads 0 for it; the kit's sg13g2_antennanp
    states its pin's share (4.32 pW at typ)."""
    corner = CORNERS[corner_name]
    spec = REGISTRY[cell]
    ports = subckt_ports(spec.cdl.read_text(), cell)
    (pin,) = spec.inputs
    v = corner.vdd
    lines = [f"* {cell} {corner_name}: static power with {pin} low and high",
             models(corner), diode_models(), f".include {netlist}", f".temp {corner.temp}", "VSS vss 0 0"]
    for k in (0, 1):
        nodes = {p: f"n{k}_{p}" for p in ports}
        nodes.update({"VDD": f"vdd{k}", "VSS": "vss", pin: f"a{k}"})
        lines += [f"VDD{k} vdd{k} 0 {v}", f"VA{k} a{k} 0 {v * k}", f"X{k} " + " ".join(nodes[p] for p in ports) + f" {cell}"]
    lines += [".control", "op"]
    lines += [f"let p{k} = abs({v} * i(VDD{k})) + abs({v * k} * i(VA{k}))" for k in (0, 1)]
    lines += [f"print p{k}" for k in (0, 1)] + [".endc", ".end", ""]
    m = run_with_retry(lambda s: "\n".join(lines), work, log)
    out = []
    for k in (0, 1):
        p = m.get(f"p{k}")
        if p is None:
            raise RuntimeError(f"{cell} {corner_name}: static power not measured; see {work}/ngspice.log")
        out.append({"when": pin if k else f"!{pin}", "state": {pin: k}, "power_pw": p * 1e12})
    return out
