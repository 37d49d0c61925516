"""The devices of a netlist (hand-written CDL or the LVS-extracted layout netlist):
count them, and find the gates on the clock. Lab 3 states its cell by these numbers."""
import re
from dataclasses import dataclass

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # NMOS or PMOS model name
    drain: str
    gate: str
    source: str
    bulk: str
    w_nm: int


def _w_nm(params: str) -> int:
    m = re.search(r"\bw\s*=\s*([\d.]+)\s*([unp]?)", params, re.I)
    if not m:
        raise ValueError(f"device without W: {params!r}")
    scale = {"u": 1000, "n": 1, "p": 0.001, "": 1e9}[m.group(2).lower()]
    return round(float(m.group(1)) * scale)


def devices(text: str, subckt: str | None = None) -> list:
    """MOS devices of one subcircuit (the first if none is named), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    out, inside, found = [], subckt is None, False
    for line in lines:
        f = line.split()
        head = f[0].upper()
        if head == ".SUBCKT":
            inside = subckt is None and not found or (subckt is not None and f[1] == subckt)
            found = found or inside
            continue
        if head == ".ENDS":
            if inside and found:
                break
            continue
        if inside and head[0] in "MX" and len(f) > 5 and f[5] in (NMOS, PMOS):
            out.append(Device(f[0].lstrip("Xx") if head[0] == "X" else f[0], f[5], f[1], f[2], f[3], f[4],
                              _w_nm(" ".join(f[6:]))))
    if subckt is not None and not found:
        raise ValueError(f"no .SUBCKT {subckt} in the netlist")
    return out


def census(devs: list, clock: str = "CLK") -> dict:
    """Counts, and the devices whose gate is on the clock net."""
    on_clock = [d for d in devs if d.gate == clock]
    return {"total": len(devs), "nmos": sum(d.kind == NMOS for d in devs),
            "pmos": sum(d.kind == PMOS for d in devs), "clock_gates": len(on_clock),
            "clock_nmos": sum(d.kind == NMOS for d in on_clock),
            "clock_pmos": sum(d.kind == PMOS for d in on_clock),
            "clock_devices": sorted(d.name for d in on_clock)}


def differences(got: dict, want: dict) -> list:
    """'total 14, expected 15'-style lines for every stated count that differs."""
    return [f"{k} {got.get(k)}, expected {v}" for k, v in want.items() if got.get(k) != v]
