"""reports/lab5.md: every lab 5 cell (every REGISTRY cell with lab == 5) beside its kit
peer, measured with one bench: ours from their characterisation (lessonfab/char, C-only
extraction), the kit's sg13g2_stdcell peers extracted from the kit's own GDS with the same
Magic C-only extraction and run through the same functions (measure_arc,
measure_leakage, measure_tristate) at the same reference point. Kit measurements are
cached under build/kit/lab5/<key>/, key = hash of the kit files they read (GDS, CDL,
typ Liberty, the ngspice model library) and of BENCH, so they run once per kit version.

Rows: area; delay of the first data arc (ours: arcs()[0], the kit's: the arc of the same
pin) at input slew REF_SLEW and load REF_LOAD, rise and fall; the input capacitance of
that pin (mean of its rise and fall charge at the table's first point, where the
Liberty's pin capacitance is read: a cell that wins its delay by loading its driver
shows here); its internal energy per output rise + fall at that point; static current (mean over input states, the
configured cells' states with every complement pin at its inverse); for three-state
cells the enable delay at the same point. Corners typ and slow.

Targets (reports/unmet.md): cfgmux4_x1 <= 0.5x sg13g2_mux4_1 in area (issue 14); each
lab 5 cell's delay at typ within 1.1x of its kit peer (issue 14).
"""
import hashlib
import json
import re
from pathlib import Path

from .. import template as T
from ..cells import REGISTRY, CellSpec
from ..char import characterise as C
from ..char.arcs import arcs
from ..char.corners import CORNERS
from ..char.tables import LOADS_PF, SLEWS_NS
from ..kit import kit_gds, kit_lib, kit_sizes, kit_subckt
from ..verify.lvs import subckt_ports
from ..verify.pex import extract
from ..verify.tools import pdk
from ..views.verilog import REF, REF_LOAD, REF_SLEW
from .unmet import Target

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build"
OUT = ROOT / "reports" / "lab5.md"
REPORT_CORNERS = ("typ", "slow")
BENCH = "lab5-bench-2"      # change when the bench changes: the kit cache is rebuilt
AREA_TARGET = {"cfgmux4_x1": 0.5}
DELAY_TARGET = 1.1
SOURCE = "issue 14"


# lab 5's own cells as the mission names them; the drives and further functions a real design
# needs are compared with their kit peers in reports/summary.md (report/logic.py), the
# flip-flop with reset in reports/dfr.md
LAB5_CELLS = ("cfgmux2_x1", "cfgmux4_x1", "sbtbuf_x2", "nand2_x1", "nor2_x1", "aoi21_x1", "xor2_x1")


def cells() -> list:
    return [n for n in LAB5_CELLS if n in REGISTRY]


def kit_key() -> str:
    from ..char import characterise, tristate
    h = hashlib.sha256(BENCH.encode())
    for mod in (characterise, tristate):   # the bench's own code: a changed bench measures the kit again
        h.update(Path(mod.__file__).read_bytes())
    base = pdk() / "libs.ref" / "sg13g2_stdcell"
    for f in (kit_gds(), base / "cdl" / "sg13g2_stdcell.cdl", base / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
              pdk() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"):
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def kit_spec(peer: str) -> CellSpec:
    """The kit cell as a CellSpec: pins in its subckt order, function and three_state
    from its Liberty."""
    ports = subckt_ports(kit_subckt(peer), peer)
    body = re.search(rf"cell \({peer}\) \{{(.*?)\n  \}}", kit_lib("typ"), re.S).group(1)
    outs, tri = [], None
    for m in re.finditer(r"pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
        if 'direction : "output"' in m.group(2):
            outs.append((m.group(1), re.search(r'function : "([^"]+)"', m.group(2)).group(1)))
            t = re.search(r'three_state : "([^"]+)"', m.group(2))
            tri = t.group(1) if t else None
    out_names = {o for o, _ in outs}
    inputs = tuple(p for p in ports if p not in out_names and p not in ("VDD", "VSS"))
    return CellSpec(peer, 0, None, None, outputs=tuple(outs), inputs=inputs, three_state=tri)


def kit_netlist(peer: str) -> Path:
    d = BUILD / "kit" / peer
    d.mkdir(parents=True, exist_ok=True)
    out = d / f"{peer}_c.spice"
    if not out.exists():
        (d / "cell.cdl").write_text(kit_subckt(peer))
        extract(peer, kit_gds(), d / "cell.cdl", d)
    return out.resolve()


def register_kit(peer: str) -> CellSpec:
    spec = kit_spec(peer)
    C.EXTERNAL[peer] = (spec, subckt_ports(kit_subckt(peer), peer))
    return spec


def _arc_for(spec, pin: str):
    found = arcs(spec)
    same = [a for a in found if a.pin == pin]
    return (same or found)[0]


def measure_kit(peer: str, corner: str, pin: str) -> dict:
    """The kit cell on our bench at the reference point (cached per kit version)."""
    cache = BUILD / "kit" / "lab5" / kit_key() / f"{peer}_{corner}_{pin}.json"
    if cache.exists():
        return json.loads(cache.read_text())
    spec = register_kit(peer)
    net = kit_netlist(peer)
    work, log = BUILD / "kit" / "lab5" / "work" / peer / corner, []
    a = _arc_for(spec, pin)
    r = C.measure_arc(peer, net, CORNERS[corner], a, work / "arc", log, slews=(REF_SLEW,), loads=(REF_LOAD,))
    out = {"pin": a.pin, "rise": r["cell_rise"][0][0], "fall": r["cell_fall"][0][0],
           "energy_pj": r["rise_power"][0][0] + r["fall_power"][0][0]}
    c = C.measure_arc(peer, net, CORNERS[corner], a, work / "cap", log, slews=SLEWS_NS[:1], loads=LOADS_PF[:1])
    out["cap_pf"] = (c["pin_cap"]["rise"] + c["pin_cap"]["fall"]) / 2   # at the point ours is read
    leak = C.measure_leakage(peer, net, CORNERS[corner], work / "leak", log)
    out["static_na"] = sum(l["power_pw"] for l in leak) / len(leak) / CORNERS[corner].vdd / 1e3
    if spec.three_state:
        from ..char.tristate import measure_tristate
        t = measure_tristate(peer, net, CORNERS[corner], work / "tristate", log, slews=(REF_SLEW,), loads=(REF_LOAD,))
        out["enable_rise"], out["enable_fall"] = t["enable"]["cell_rise"][0][0], t["enable"]["cell_fall"][0][0]
    out["log"] = log
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(out, indent=1))
    return out


def ours(cell: str, corner: str) -> dict:
    """Our cell at the reference point, read from its characterisation (same functions)."""
    ch = json.loads((BUILD / "char" / corner / f"{cell}.json").read_text())
    a = ch["arcs"][0]
    i, j = SLEWS_NS.index(REF_SLEW), LOADS_PF.index(REF_LOAD)
    out = {"pin": a["pin"], "rise": a["cell_rise"][i][j], "fall": a["cell_fall"][i][j],
           "energy_pj": a["rise_power"][i][j] + a["fall_power"][i][j]}
    cap = ch["pin_caps"][a["pin"]]
    out["cap_pf"] = (cap["rise"] + cap["fall"]) / 2
    out["static_na"] = sum(l["power_pw"] for l in ch["leakage"]) / len(ch["leakage"]) / CORNERS[corner].vdd / 1e3
    if "tristate" in ch:
        out["enable_rise"] = ch["tristate"]["enable"]["cell_rise"][REF[0]][REF[1]]
        out["enable_fall"] = ch["tristate"]["enable"]["cell_fall"][REF[0]][REF[1]]
    return out


def area(name: str) -> float:
    if name in REGISTRY:
        return REGISTRY[name].make().width * T.HEIGHT / 1e6
    w, h = kit_sizes()[name]
    return w * h


def pair(cell: str, corner: str) -> tuple:
    mine = ours(cell, corner)
    return mine, measure_kit(REGISTRY[cell].kit_peer, corner, mine["pin"])


def table(corner: str) -> str:
    lines = ["| cell | kit peer | area um^2 | kit um^2 | ratio | arc | rise ns | kit rise ns | fall ns | kit fall ns "
             "| delay ratio (worse edge) | input fF | kit fF | energy fJ | kit fJ | static nA | kit nA "
             "| enable rise/fall ns | kit |",
             "|" + "---|" * 19]
    for cell in cells():
        peer = REGISTRY[cell].kit_peer
        m, k = pair(cell, corner)
        ratio = max(m["rise"] / k["rise"], m["fall"] / k["fall"])
        en = (f"{m['enable_rise']:.4f} / {m['enable_fall']:.4f}", f"{k['enable_rise']:.4f} / {k['enable_fall']:.4f}") \
            if "enable_rise" in m and "enable_rise" in k else ("-", "-")
        lines.append(f"| {cell} | {peer} | {area(cell):.2f} | {area(peer):.2f} | {area(cell) / area(peer):.2f} | "
                     f"{m['pin']} -> {REGISTRY[cell].outputs[0][0]} | {m['rise']:.4f} | {k['rise']:.4f} | "
                     f"{m['fall']:.4f} | {k['fall']:.4f} | {ratio:.2f} | {m['cap_pf'] * 1e3:.2f} | {k['cap_pf'] * 1e3:.2f} | "
                     f"{m['energy_pj'] * 1e3:.1f} | "
                     f"{k['energy_pj'] * 1e3:.1f} | {m['static_na']:.3f} | {k['static_na']:.3f} | {en[0]} | {en[1]} |")
    return "\n".join(lines)


def write() -> None:
    parts = ["# Lab 5: routing cells beside the kit's", "",
             "Generated by `lessonfab/report/lab5.py` (in the main job). Every lab 5 cell of the registry beside its "
             "sg13g2_stdcell peer, both on one bench: Magic C-only extraction (ours from our GDS, the kit's from its "
             "own GDS), ngspice with the kit's models, tanh input edges. Delay of the first data arc (50 % to 50 %) "
             f"at input slew {REF_SLEW} ns (20-80 %) and load {REF_LOAD} pF, the other inputs holding the arc open "
             "(select bits at the value that passes this input, enable on); input: that pin's capacitance (mean of "
             "rise and fall, at the first table point, as in the Liberty); energy: internal energy of that arc "
             "per output rise plus fall at the same point (the load's C V^2 excluded); static current: mean supply "
             "current over the input states (the configured cells' complement pins at their inverse). Enable: "
             "the three-state enable delay at the same point. Kit measurements are cached per kit version "
             "(build/kit/lab5/).", ""]
    for corner in REPORT_CORNERS:
        c = CORNERS[corner]
        parts += [f"## {corner} ({c.lib}, {c.vdd} V, {c.temp} C)", "", table(corner), ""]
    parts += ["Select encoding (see labs/lab5/README.md): cfgmux2_x1 takes one configuration bit as S and SN, "
              "cfgmux4_x1 two encoded bits as S0/S0N and S1/S1N (a configuration latch's Q and QN each); both "
              "restore the level with two inverters (xb = !m, X = !xb) before the wire. sbtbuf_x2's enable EN is "
              "one configuration bit (active high; the cell makes its complement).", ""]
    OUT.write_text("\n".join(parts))


def targets() -> list:
    out = []
    for cell, bound in AREA_TARGET.items():
        if cell not in REGISTRY:
            continue
        peer = REGISTRY[cell].kit_peer
        r = area(cell) / area(peer)
        out.append(Target(f"{cell} area / {peer}", f"<= {bound:.2f}x",
                          f"{r:.2f}x ({area(cell):.2f} vs {area(peer):.2f} um^2)", "-", r <= bound, SOURCE))
    for cell in cells():
        peer = REGISTRY[cell].kit_peer
        m, k = pair(cell, "typ")
        worst = max((m[e] / k[e], e) for e in ("rise", "fall"))
        out.append(Target(f"{cell} delay {m['pin']} / {peer} (same bench, slew {REF_SLEW} ns, load {REF_LOAD} pF)",
                          f"<= {DELAY_TARGET:.2f}x", f"{worst[0]:.2f}x ({worst[1]}: {m[worst[1]]:.4f} vs "
                          f"{k[worst[1]]:.4f} ns)", "typ", worst[0] <= DELAY_TARGET, SOURCE))
    return out
