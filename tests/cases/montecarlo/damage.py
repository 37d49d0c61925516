"""Damaged copies of an extracted netlist (Magic's ngspice output): a cell's keeper left
floating, or sized far too strong; a configured multiplexer's transmission gate with one
of its two devices removed (remove_tg_device: the gate on a data input is the two devices
with a drain or source on that pin).

Magic names the devices X0, X1, ... and the inner nets by position (a_89_106#), so every
device is found by its connections, never by its name. The storage node is where the
write path from the data pin ends: the devices with a drain or source on D (tspc15_x1's
and lrff_x1's P1, two fingers, into the master node A; cfglat_x1's transmission gate
into m) all lead to it. Its keeper is every other device with a drain or source on that
node, each with the devices in series behind it up to its rail: tspc15_x1's N7 and the
stack P3-P4-P6-P7-P5, lrff_x1's N3 and P3-P4-P5-P6, cfglat_x1's NK1-NK2 and PK1-PK2
(lessonfab/cells/cdl/)."""
import re

DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
RAILS = {"VDD", "VSS"}


def devices(text: str) -> list:
    out = []
    for i, line in enumerate(text.splitlines()):
        m = DEV.match(line)
        if m:
            name, d, g, s, b, model, rest = m.groups()
            w = float(re.search(r"\bw=([\d.]+)u", rest).group(1))
            out.append(dict(line=i, name=name, d=d, g=g, s=s, b=b, model=model, rest=rest, w=w))
    return out


def other(x: dict, node: str) -> str:
    """The device's channel terminal that is not node."""
    return x["s"] if x["d"] == node else x["d"]


def storage_node(text: str, data: str = "D") -> str:
    """The node the write path from the data pin leads to (every device on D ends there)."""
    ends = {other(x, data) for x in devices(text) if data in (x["d"], x["s"])}
    if len(ends) != 1 or ends & RAILS:
        raise ValueError(f"the devices on {data} do not lead to one storage node: {sorted(ends)}")
    return ends.pop()


def _stack(devs: list, first: dict, node: str) -> list:
    """first and the devices in series behind it, up to a rail: every inner node joins
    exactly two channels of the same polarity and gates nothing."""
    chain, n = [first], other(first, node)
    while n not in RAILS:
        nxt = [x for x in devs if x not in chain and n in (x["d"], x["s"])]
        if len(nxt) != 1 or nxt[0]["model"] != first["model"] or any(x["g"] == n for x in devs):
            raise ValueError(f"the keeper stack from {first['name']} branches at {n}")
        chain.append(nxt[0])
        n = other(nxt[0], n)
    return chain


def keeper(text: str, data: str = "D") -> list:
    """The keeper of the storage node: one stack per device on the node outside the write
    path, each [device on the node, ..., device on its rail]."""
    node, devs = storage_node(text, data), devices(text)
    firsts = [x for x in devs if node in (x["d"], x["s"]) and data not in (x["d"], x["s"])]
    if not firsts:
        raise ValueError(f"nothing keeps {node}")
    return [_stack(devs, f, node) for f in firsts]


def _line(x: dict, d: str = None, s: str = None, rest: str = None) -> str:
    return f"{x['name']} {d or x['d']} {x['g']} {s or x['s']} {x['b']} {x['model']} {rest or x['rest']}"


def _rewrite(text: str, changes: dict) -> str:
    lines = text.splitlines()
    for i, new in changes.items():
        lines[i] = new
    return "\n".join(lines) + "\n"


def float_keeper(text: str, data: str = "D") -> str:
    """The keeper cut from the node it holds: its devices on the storage node moved onto a
    net of their own (keeper_cut), so the node is left with its write path alone."""
    node, ch = storage_node(text, data), {}
    for stack in keeper(text, data):
        x = stack[0]
        ch[x["line"]] = _line(x, "keeper_cut" if x["d"] == node else x["d"], "keeper_cut" if x["s"] == node else x["s"])
    return _rewrite(text, ch)


def strong_keeper(text: str, factor: float, data: str = "D", model: str | None = None) -> str:
    """Every keeper device (of one polarity, model sg13_lv_pmos / sg13_lv_nmos, or both)
    factor times wider; its junction areas left as drawn."""
    ch = {}
    for stack in keeper(text, data):
        for x in stack:
            if model in (None, x["model"]):
                rest = re.sub(r"\bw=([\d.]+)u", lambda m: f"w={float(m.group(1)) * factor:.4f}u", x["rest"])
                ch[x["line"]] = _line(x, rest=rest)
    if not ch:
        raise ValueError(f"no keeper device of {model}")
    return _rewrite(text, ch)


def transmission_gate(text: str, data: str) -> list:
    """The devices of the transmission gate on a data input: every device with a drain or
    source on it (a configured multiplexer's NMOS and PMOS of that input's gate)."""
    tg = [x for x in devices(text) if data in (x["d"], x["s"])]
    if sorted(x["model"] for x in tg) != ["sg13_lv_nmos", "sg13_lv_pmos"]:
        raise ValueError(f"{data} does not feed one transmission gate: {[x['name'] for x in tg]}")
    return tg


def remove_tg_device(text: str, data: str, model: str) -> str:
    """The transmission gate on data with its device of model (sg13_lv_nmos or
    sg13_lv_pmos) removed (its line commented out): the other device alone passes data,
    one threshold short of one rail."""
    (x,) = [x for x in transmission_gate(text, data) if x["model"] == model]
    return _rewrite(text, {x["line"]: f"* removed (damage.remove_tg_device): {text.splitlines()[x['line']]}"})
