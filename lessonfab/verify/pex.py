"""Parasitic extraction with Magic and the kit's magicrc.

Two netlists per cell under build/pex/<cell>/:
  <cell>_c.spice   lumped C to substrate and coupling C (no resistance)
  <cell>_rc.spice  the same plus extresist's R network
Characterisation reads the C-only netlist. Magic's RC mode adds node-to-substrate
caps on the split nodes while keeping the net's lumped cap (measured here: inv_x1
net Y 0.47 fF C-only, 0.80 fF RC, +70 %, the recipe's double counting); the
cell-internal wire resistance (tens of ohms, see the RC file) is negligible
against the devices' kilo-ohms. double_counting() measures the ratio per cell
and tests/test_pex.py keeps the reason true.

Tapless cells have floating bulk nodes (the well and substrate are tied by taps
in the row): bulk_tied() maps Magic's well node (w_*) to VDD and "sub" to VSS.
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .tools import pdk, tool

SCRIPT = """gds read {gds}
load {cell}
select top cell
readspice {cdl}
extract all
ext2sim labels on
ext2sim
{resist}ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""
RESIST = "extresist tolerance 10\nextresist all\next2spice extresist on\n"


@dataclass
class Pex:
    cell: str
    c_only: Path
    rc: Path


def extract(cell: str, gds: Path, cdl: Path, out_dir: Path, modes=("c", "rc")) -> Pex:
    """modes: "c" (C only) and/or "rc" (a block that only simulates C-only skips RC)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    rcfile = pdk() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    outs = {}
    for mode, resist in (m for m in (("c", ""), ("rc", RESIST)) if m[0] in modes):
        d = out_dir / mode
        d.mkdir(exist_ok=True)
        out = d / f"{cell}_{mode}.spice"
        (d / "ext.tcl").write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell,
                                                  cdl=Path(cdl).resolve(), resist=resist, out=out.name))
        p = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), "ext.tcl"],
                           cwd=d, capture_output=True, text=True, timeout=300)
        (d / "magic.log").write_text(p.stdout + p.stderr)
        if not out.exists():
            raise RuntimeError(f"{cell}: Magic wrote no {out.name}; see {d}/magic.log")
        final = out_dir / out.name
        final.write_text(canonical_caps(bulk_tied(out.read_text())))
        outs[mode] = final
    return Pex(cell, outs.get("c"), outs.get("rc"))


def bulk_tied(netlist: str) -> str:
    """Tie the cell's floating bulk nodes to the rails, as the row's taps do."""
    netlist = re.sub(r"(?<![\w.#])w_[\w]+(?:#|\.t\d+|\.n\d+)?(?![\w#])", "VDD", netlist)
    netlist = re.sub(r"(?<![\w.#])sub(?:\.t\d+|\.n\d+)?(?![\w#])", "VSS", netlist)
    # a capacitor between a node and itself (well-to-VDD once tied) stores nothing
    return "\n".join(l for l in netlist.splitlines()
                     if not (l[:1].upper() == "C" and len(l.split()) == 4 and l.split()[1] == l.split()[2]))


def canonical_caps(netlist: str) -> str:
    """Magic writes the same capacitors in a different order and node order from run to
    run; ngspice's result on a barely settled node follows that order (a flip-flop's
    leakage state moved 27 % between two extractions of one GDS, measured). Each
    capacitor's nodes sorted, the capacitors sorted and renumbered: one GDS, one netlist."""
    lines = netlist.splitlines()
    caps = [l.split() for l in lines if l[:1].upper() == "C" and len(l.split()) == 4]
    if not caps:
        return netlist
    first = next(i for i, l in enumerate(lines) if l[:1].upper() == "C" and len(l.split()) == 4)
    rest = [l for l in lines if not (l[:1].upper() == "C" and len(l.split()) == 4)]
    body = sorted((*sorted((a, b)), v) for _, a, b, v in caps)
    canon = [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(body)]
    return "\n".join(rest[:first] + canon + rest[first:]) + "\n"


def net_cap(netlist: str, net: str) -> float:
    """Total capacitance (fF) on every node of net (net, net.tN, net.nN), to anything
    else, from the C lines of a Magic netlist."""
    node = re.compile(rf"^{re.escape(net)}(?:\.[tn]\d+)?$")
    total = 0.0
    for line in netlist.splitlines():
        f = line.split()
        if len(f) == 4 and f[0].upper().startswith("C"):
            a, b = node.match(f[1]), node.match(f[2])
            if bool(a) != bool(b):
                total += float(f[3].rstrip("fF")) if f[3].endswith("f") else float(f[3]) * 1e15
    return total


def double_counting(p: Pex, net: str) -> float:
    """RC-netlist cap on net over C-only cap on net."""
    c = net_cap(p.c_only.read_text(), net)
    return net_cap(p.rc.read_text(), net) / c if c else float("nan")
