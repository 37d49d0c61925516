"""Damaged copies of an extracted netlist (Magic's ngspice output): a cell's keeper left
floating, or sized far too strong. The keeper is found by its place, not its name (the
extracted nets are anonymous): the narrowest PMOS with a drain or source on the storage
node whose gate is not driven from inside the stage (for tspc15_x1: P4, gate QB)."""
import re

DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")


def devices(text: str) -> list:
    out = []
    for i, line in enumerate(text.splitlines()):
        m = DEV.match(line)
        if m:
            name, d, g, s, b, model, rest = m.groups()
            w = float(re.search(r"\bw=([\d.]+)u", rest).group(1))
            out.append(dict(line=i, name=name, d=d, g=g, s=s, b=b, model=model, rest=rest, w=w))
    return out


def keeper_gate(text: str, storage: str = "Q") -> str:
    """The gate net of the keeper driving the storage node."""
    on = [x for x in devices(text) if x["model"] == "sg13_lv_pmos" and storage in (x["d"], x["s"])]
    if not on:
        raise ValueError(f"no PMOS on {storage}")
    return min(on, key=lambda x: x["w"])["g"]


def keeper(text: str, storage: str = "Q") -> list:
    """The keeper stack: PMOS devices in series from the storage node to VDD along the
    narrowest PMOS on it."""
    devs = [x for x in devices(text) if x["model"] == "sg13_lv_pmos"]
    first = min((x for x in devs if storage in (x["d"], x["s"])), key=lambda x: x["w"])
    chain, node = [first], first["s"] if first["d"] == storage else first["d"]
    while node != "VDD":
        nxt = [x for x in devs if x not in chain and node in (x["d"], x["s"])]
        if len(nxt) != 1:
            raise ValueError(f"keeper stack branches at {node}")
        x = nxt[0]
        chain.append(x)
        node = x["s"] if x["d"] == node else x["d"]
    return chain


def _rewrite(text: str, changes: dict) -> str:
    lines = text.splitlines()
    for i, new in changes.items():
        lines[i] = new
    return "\n".join(lines) + "\n"


def float_keeper(text: str, storage: str = "Q") -> str:
    """The keeper's output cut from the storage node (left floating on its own net)."""
    k = keeper(text, storage)[0]
    d, s = ("keeper_cut" if k["d"] == storage else k["d"]), ("keeper_cut" if k["s"] == storage else k["s"])
    return _rewrite(text, {k["line"]: f"{k['name']} {d} {k['g']} {s} {k['b']} {k['model']} {k['rest']}"})


def strong_keeper(text: str, factor: float, storage: str = "Q") -> str:
    """Every device of the keeper stack factor times wider (its junctions left as drawn)."""
    ch = {}
    for k in keeper(text, storage):
        rest = re.sub(r"\bw=([\d.]+)u", lambda m: f"w={float(m.group(1)) * factor:.4f}u", k["rest"])
        ch[k["line"]] = f"{k['name']} {k['d']} {k['g']} {k['s']} {k['b']} {k['model']} {rest}"
    return _rewrite(text, ch)


def gated_by(text: str, net: str) -> list:
    return [x for x in devices(text) if x["g"] == net]


def float_keeper_of_output(text: str, out: str = "Q") -> str:
    """A keeper driven by the output (lrff_x1: S held by Q through two devices in series on
    each side) cut from the node it holds: the node the output-gated devices not on a rail
    share is replaced, on those devices, by a net of its own."""
    devs = [x for x in gated_by(text, out) if not {"VDD", "VSS"} & {x["d"], x["s"]}]
    nodes = [{x["d"], x["s"]} for x in devs]
    shared = set.intersection(*nodes) if nodes else set()
    if len(devs) != 2 or len(shared) != 1:
        raise ValueError(f"no keeper driven by {out}: {[x['name'] for x in devs]}")
    held = shared.pop()
    ch = {}
    for x in devs:
        d, s = ("keeper_cut" if x["d"] == held else x["d"]), ("keeper_cut" if x["s"] == held else x["s"])
        ch[x["line"]] = f"{x['name']} {d} {x['g']} {s} {x['b']} {x['model']} {x['rest']}"
    return _rewrite(text, ch)
