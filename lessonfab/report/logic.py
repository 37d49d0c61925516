"""Issue 14's figures for the logic cells (kind "logic"), against their kit peers:
area (the geometric mean over all of them) and delay at typ, as unmet-list targets and
as the table in reports/summary.md.

Delay of a cell: the largest cell_rise / cell_fall over its arcs (every input, both
senses of a non-unate one) at input slew REF_SLEW and load REF_LOAD (a point of our
tables). Ours from our Liberty (build/lib). The kit peer's two ways: its own
sg13g2_stdcell Liberty of the same corner (interpolated as a timer would), and the kit
cell measured on our bench (its GDS through the same Magic C extraction, the same
arcs, side states and tanh input edge; cached in build/kit/<cell>/, keyed by the kit
files' hashes). The target is judged against the same-bench measurement: it differs
from ours only in the layout, where the kit's Liberty also differs in extraction and
input waveform (our inv_x1 lands at 0.97x of either, inv_x4 at 1.20x of the
Liberty); both ratios are in the table.
"""
import hashlib
import json
import math

from .. import template as T
from ..cells import REGISTRY
from ..kit import kit_lib, kit_sizes
from ..views.verilog import REF_LOAD, REF_SLEW
from .unmet import Target

SOURCE = "issue 14"
AREA_TARGET = 0.75        # geomean of our area / the kit peer's, all logic cells
DELAY_TARGET = 1.1        # each logic cell's delay / its kit peer's, typ


def logic_cells() -> list:
    return [n for n, s in REGISTRY.items() if s.kind == "logic" and s.kit_peer]


def area_ratio(name: str, kit: dict) -> float:
    w, h = kit[REGISTRY[name].kit_peer]
    return REGISTRY[name].make().width * T.HEIGHT / 1e6 / (w * h)


def geomean(values) -> float:
    values = list(values)
    return math.exp(sum(math.log(v) for v in values) / len(values))


def cell_delay(lib_text: str, cell: str, spec) -> tuple:
    """(ns, input pin, table, when) of the cell's worst arc at the reference point."""
    from ..verify.viewcheck import worst_delay
    out = spec.outputs[0][0]
    return max((worst_delay(lib_text, cell, out, p, REF_SLEW, REF_LOAD) + (p,) for p in spec.inputs),
               key=lambda x: x[0])


def kit_on_bench(name: str, corner: str) -> float:
    """The worst delay (ns) of name's kit peer measured on our bench with name's arcs."""
    from ..build import BUILD
    from ..char.arcs import arcs
    from ..char.characterise import measure_arc
    from ..char.corners import CORNERS
    from ..kit import kit_gds, kit_subckt
    from ..verify.lvs import subckt_ports
    from .ffcompare import netlist
    from .lab5 import register_kit
    peer = REGISTRY[name].kit_peer
    kit_spec = register_kit(peer)
    # our arcs where the kit cell has our input pins; else (a configured cell's select
    # pair, a three-state enable of the other polarity) the kit cell's own arcs, with its
    # own side states (enable on): the worst arc of each cell on the same bench
    mine = arcs(REGISTRY[name])
    use = mine if set(REGISTRY[name].inputs) <= set(kit_spec.inputs) else arcs(kit_spec)
    import inspect
    from ..char import characterise
    # the kit's files and the bench's own code: a changed bench measures the kit cell again
    key = hashlib.sha256(kit_gds().read_bytes() + kit_subckt(peer).encode()
                         + inspect.getsource(characterise).encode()).hexdigest()[:16]
    cache = BUILD / "kit" / peer / f"bench_{corner}.json"
    if cache.exists():
        c = json.loads(cache.read_text())
        if c.get("key") == key and c.get("arcs") == [repr(a) for a in use]:
            return c["worst_ns"]
    net, ports = netlist(peer), subckt_ports(kit_subckt(peer), peer)
    worst = 0.0
    for a in use:
        r = measure_arc(peer, net, CORNERS[corner], a, BUILD / "kit" / peer / f"bench_{corner}_{a.pin}_{int(a.positive)}",
                        [], slews=(REF_SLEW,), loads=(REF_LOAD,), ports=ports)
        worst = max(worst, r["cell_rise"][0][0], r["cell_fall"][0][0])
    cache.write_text(json.dumps({"key": key, "arcs": [repr(a) for a in use], "worst_ns": worst}))
    return worst


def delays(corner: str) -> dict:
    """{cell: (ours ns, kit on our bench ns, kit Liberty ns, input pin, table)};
    FileNotFoundError without our Liberty."""
    from ..build import BUILD
    from ..views import liberty
    ours = liberty.lib_path(BUILD, corner).read_text()
    kit = kit_lib(corner)
    out = {}
    for n in logic_cells():
        spec = REGISTRY[n]
        d, table, _, pin = cell_delay(ours, n, spec)
        k, _, _, _ = cell_delay(kit, spec.kit_peer, spec)
        out[n] = (d, kit_on_bench(n, corner), k, pin, table)
    return out


def targets() -> list:
    kit = kit_sizes()
    cells = logic_cells()
    g = geomean(area_ratio(n, kit) for n in cells)
    rows = [Target(f"geomean area of the {len(cells)} logic cells / their kit peers", f"<= {AREA_TARGET}x",
                   f"{g:.3f}x", "-", g <= AREA_TARGET, SOURCE)]
    for n, (d, b, k, pin, table) in delays("typ").items():
        r = d / b
        rows.append(Target(f"{n} delay / {REGISTRY[n].kit_peer} (worst arc, ours {pin} {table}, slew {REF_SLEW} ns, "
                           f"load {REF_LOAD} pF, kit cell on our bench)", f"<= {DELAY_TARGET}x",
                           f"{r:.2f}x ({d:.4f} vs {b:.4f} ns)", "typ", r <= DELAY_TARGET, SOURCE))
    return rows


def summary_rows() -> list:
    """Markdown lines for reports/summary.md: area and delay beside the kit peer."""
    kit = kit_sizes()
    cells = logic_cells()
    try:
        d = {c: delays(c) for c in ("typ", "slow")}
    except FileNotFoundError:
        return []
    lines = ["", f"Logic cells beside their kit peers. Delay: the worst arc (every input, both senses of a "
             f"non-unate one, cell_rise and cell_fall) at input slew {REF_SLEW} ns (20-80 %), load {REF_LOAD} pF: "
             "ours from our Liberty (C-only extraction); the kit peer measured on our bench (its GDS, the same "
             "extraction and arcs) and from its sg13g2_stdcell Liberty of the same corner. "
             f"Targets (issue 14): geomean area <= {AREA_TARGET}x; delay at typ <= {DELAY_TARGET}x the kit cell "
             "on our bench.", "",
             "| cell | kit peer | area ratio | typ ns | kit typ ns (bench) | ratio | kit typ ns (Liberty) | ratio | "
             "slow ns | kit slow ns (bench) | kit slow ns (Liberty) | worst arc (typ) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in cells:
        t, s = d["typ"][n], d["slow"][n]
        lines.append(f"| {n} | {REGISTRY[n].kit_peer} | {area_ratio(n, kit):.2f} | {t[0]:.4f} | {t[1]:.4f} | "
                     f"{t[0] / t[1]:.2f} | {t[2]:.4f} | {t[0] / t[2]:.2f} | {s[0]:.4f} | {s[1]:.4f} | {s[2]:.4f} | "
                     f"{t[3]} {t[4]} |")
    lines.append(f"| geomean ({len(cells)} cells) | | {geomean(area_ratio(n, kit) for n in cells):.3f} | | | "
                 f"{geomean(d['typ'][n][0] / d['typ'][n][1] for n in cells):.2f} | | "
                 f"{geomean(d['typ'][n][0] / d['typ'][n][2] for n in cells):.2f} | | | | |")
    return lines
