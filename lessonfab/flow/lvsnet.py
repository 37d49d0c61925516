"""The schematic for block LVS: the routed netlist (OpenROAD write_cdl, fillers
included) expanded down to devices with every cell's hand-written CDL.

Why flat: our cells are tapless, so in a hierarchical (deep) compare each layout
cell's well and substrate are extra pins that reach VDD/VSS only through the taps,
and no cell matches its 4-pin schematic. A flat transistor schematic lets the kit's
LVS flatten the layout cells (align: circuits with no schematic peer) and compare
every device and every bulk connection at the top, where the taps tie them; the top
ports are still the block's labels, checked in strict port mode."""
import re
from pathlib import Path


def cards(text: str) -> list:
    """Lines of a SPICE/CDL text with '+' continuations joined; comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(text: str) -> dict:
    """name -> (ports, body cards)."""
    found, cur = {}, None
    for c in cards(text):
        w = c.split()
        key = w[0].upper()
        if key == ".SUBCKT":
            cur = w[1]
            found[cur] = (w[2:], [])
        elif key == ".ENDS":
            cur = None
        elif cur is not None:
            found[cur][1].append(c)
    return found


def expand(name: str, nets: dict, lib: dict, prefix: str, out: list) -> None:
    ports, body = lib[name]
    for c in body:
        w = c.split()
        kind = w[0][0].upper()
        if kind == "X":
            params = [t for t in w[1:] if "=" in t]
            terms = [t for t in w[1:] if "=" not in t]
            sub, conn = terms[-1], terms[:-1]
            if sub not in lib:
                raise KeyError(f"{prefix}{w[0]}: no subckt {sub} in the cell CDL")
            sports = lib[sub][0]
            if len(conn) != len(sports):
                raise ValueError(f"{prefix}{w[0]}: {len(conn)} nets for {sub}'s {len(sports)} ports")
            inner = {p: local(n, nets, prefix) for p, n in zip(sports, conn)}
            expand(sub, inner, lib, f"{prefix}{w[0][1:]}/", out)
            del params
        elif kind == "M":
            d, g, s, b, model = w[1:6]
            mapped = [local(n, nets, prefix) for n in (d, g, s, b)]
            out.append(" ".join([f"M{prefix}{w[0][1:]}".replace("/", "_"), *mapped, model, *w[6:]]))
        elif kind == "D":   # the antenna diode (dantenna): anode, cathode, model, parameters
            a, c, model = w[1:4]
            mapped = [local(n, nets, prefix) for n in (a, c)]
            out.append(" ".join([f"D{prefix}{w[0][1:]}".replace("/", "_"), *mapped, model, *w[4:]]))
        else:
            raise ValueError(f"{prefix}{w[0]}: device kind {kind} not expected in a cell CDL")


def local(net: str, nets: dict, prefix: str) -> str:
    """A net of the current level: a port maps to the parent's net, else it is internal."""
    if net in nets:
        return nets[net]
    return f"{prefix.replace('/', '_')}{net}" if prefix else net


def flat_netlist(top_cdl: str, cell_cdl: str, top: str) -> str:
    lib = subckts(cell_cdl)
    design = subckts(top_cdl)
    lib.update(design)
    ports = design[top][0]
    out = []
    expand(top, {p: p for p in ports}, lib, "", out)
    return "\n".join([f"* {top}: flat transistor netlist (lessonfab/flow/lvsnet.py)",
                      f".SUBCKT {top} " + " ".join(ports), *out, ".ENDS", ""])


def write(top_cdl: Path, cell_cdl: Path, top: str, out: Path) -> Path:
    out.write_text(flat_netlist(top_cdl.read_text(), cell_cdl.read_text(), top))
    return out
