"""Flip-flops side by side, measured with one bench: ours after Magic C extraction and
the kit's sg13g2_stdcell flip-flops after the same extraction of the kit's own GDS
(read-only, as a baseline), plus the kit's own Liberty numbers for the kit cells.

bench(dut, corner) runs, for one flip-flop at one corner: clock-to-Q at CLK slew
REF_SLEW and load REF_LOAD, setup and hold (D rise and fall) at D and CLK slew
REF_SLEW and energy per cycle at 250 MHz (D idle, D activity 0.5). Static power and
current per state come from the static-current bench (char/static.py, stage static),
run on the same netlists; static_columns() reads them.
"""
import json
import re
from pathlib import Path

from .. import template as T
from ..cells import REGISTRY
from ..char import sequential as S
from ..char.spice import session
from ..kit import kit_gds, kit_lib, kit_sizes, kit_subckt
from ..verify.lvs import subckt_ports
from ..verify.pex import extract
from ..verify.viewcheck import lookup
from ..views.verilog import REF_LOAD, REF_SLEW

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build"


def netlist(dut: str) -> Path:
    """The C-only extracted netlist of dut (ours from the main job; the kit's extracted here)."""
    if dut in REGISTRY:
        return (BUILD / "pex" / dut / f"{dut}_c.spice").resolve()
    d = BUILD / "kit" / dut
    d.mkdir(parents=True, exist_ok=True)
    out = d / f"{dut}_c.spice"
    if not out.exists():
        (d / "cell.cdl").write_text(kit_subckt(dut))
        extract(dut, kit_gds(), d / "cell.cdl", d)
    S.EXTERNAL[dut] = subckt_ports(kit_subckt(dut), dut)
    return out.resolve()


def bench_sources() -> list:
    """The files whose code decides a bench result (its cache key with the kit's files)."""
    here = Path(__file__).resolve().parent.parent
    return [Path(__file__), here / "char" / "sequential.py", here / "char" / "edges.py", here / "char" / "spice.py",
            here / "char" / "corners.py", here / "verify" / "pex.py", *sorted((here / "char" / "templates").glob("*"))]


def bench(dut: str, corner: str) -> dict:
    net = netlist(dut)
    work, log = BUILD / "ffcompare" / dut / corner, []
    cb = S.clock_bench(dut, net, corner, work / "clock", log, slews=(REF_SLEW,), loads=(REF_LOAD,))
    out = {"clk_to_q_rise": cb["cell_rise"][0][0], "clk_to_q_fall": cb["cell_fall"][0][0],
           "clk_cap_pf": (cb["pin_caps"]["CLK"]["rise"] + cb["pin_caps"]["CLK"]["fall"]) / 2}
    with session():   # the constraint searches' probes in one ngspice process (char/spice.py Session)
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                out[f"{kind}_{edge}"] = S.constraint(dut, net, corner, work / f"{kind}_{edge}", log, kind,
                                                     edge == "rise", REF_SLEW, REF_SLEW)
        if dut in cleared():
            out.update(clear_figures(dut, net, corner, work, log))
    out.update(S.energy_per_cycle(dut, net, corner, work / "energy", log))
    out["log"] = log
    return out


def from_char(dut: str, corner: str) -> dict:
    """The same figures for one of our flip-flops, read from its characterisation (the
    same benches, clock_bench and constraint, whose tables hold the reference point);
    only the energy per cycle runs here. A table without the point is measured."""
    char = BUILD / "char" / corner
    c = json.loads((char / f"{dut}.json").read_text())
    cb = c["clock"]
    i, j = cb["slews"].index(REF_SLEW), cb["loads"].index(REF_LOAD)
    out = {"clk_to_q_rise": cb["cell_rise"][i][j], "clk_to_q_fall": cb["cell_fall"][i][j],
           "clk_cap_pf": (cb["pin_caps"]["CLK"]["rise"] + cb["pin_caps"]["CLK"]["fall"]) / 2}
    axis = list(S.constraint_slews(dut))
    net, work, log = netlist(dut), BUILD / "ffcompare" / dut / corner, []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            if REF_SLEW in axis:
                k = axis.index(REF_SLEW)
                out[f"{kind}_{edge}"] = json.loads((char / f"{dut}.{kind}_{edge}.json").read_text())["table"][k][k]
            else:
                out[f"{kind}_{edge}"] = S.constraint(dut, net, corner, work / f"{kind}_{edge}", log, kind,
                                                     edge == "rise", REF_SLEW, REF_SLEW)
    out.update(S.energy_per_cycle(dut, net, corner, work / "energy", log))
    if REGISTRY[dut].clear:   # the clear figures from the clear bench and the recovery/removal tables
        cl = c["clear"]
        ci, cj = cl["slews"].index(REF_SLEW), cl["loads"].index(REF_LOAD)
        out.update(clear_fall=cl["cell_fall"][ci][cj], rb_cap_pf=(cl["pin_cap"]["rise"] + cl["pin_cap"]["fall"]) / 2)
        for kind in ("recovery", "removal"):
            if REF_SLEW in axis:
                k = axis.index(REF_SLEW)
                out[kind] = json.loads((char / f"{dut}.{kind}.json").read_text())["table"][k][k]
            else:
                from ..char import clear
                out[kind] = clear.constraint(dut, net, corner, work / kind, log, kind, REF_SLEW, REF_SLEW)
    out["log"] = log
    return out


def static_columns(dut: str, corner: str) -> dict:
    """Static power (mean over the states after 100 us, pW) and the worst state's current
    (nA, over both holds), from the static-current bench of the main job."""
    from ..char import static
    rows = static.load(BUILD, dut, corner)
    states = static.liberty_states(rows)
    return {"leakage_pw": sum(s["power_pw"] for s in states) / len(states),
            "static_max_na": max(na for na, _, _ in static.worst(rows).values())}
def cleared() -> set:
    """Our flip-flops with an asynchronous clear and their kit peers: the bench measures
    their clear figures too."""
    return {n for n, s in REGISTRY.items() if s.clear} | {s.kit_peer for s in REGISTRY.values() if s.clear}


def clear_figures(dut: str, net: Path, corner: str, work: Path, log: list) -> dict:
    """RESET_B -> Q (clear) at RESET_B slew REF_SLEW and load REF_LOAD; recovery and
    removal of RESET_B to CLK at both slews REF_SLEW; RESET_B capacitance."""
    from ..char import clear
    cb = clear.clear_bench(dut, net, corner, work / "clear", log, slews=(REF_SLEW,), loads=(REF_LOAD,))
    out = {"clear_fall": cb["cell_fall"][0][0], "rb_cap_pf": (cb["pin_cap"]["rise"] + cb["pin_cap"]["fall"]) / 2}
    for kind in ("recovery", "removal"):
        out[kind] = clear.constraint(dut, net, corner, work / kind, log, kind, REF_SLEW, REF_SLEW)
    return out


def kit_clear_liberty(cell: str, corner: str) -> dict:
    """The kit's own clear figures at the bench's point: the clear arc (interpolated),
    recovery/removal (rise_constraint), RESET_B capacitance."""
    from ..verify.viewcheck import liberty_table
    lib = kit_lib(corner)
    i1, i2, v = liberty_table(lib, cell, "Q", "RESET_B", "cell_fall")
    out = {"clear_fall": lookup(i1, i2, v, REF_SLEW, REF_LOAD)}
    m = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", lib, re.S).group(1)
    p = re.search(r"pin \(RESET_B\) \{(.*?)\n    \}", m, re.S).group(1)
    out["rb_cap_pf"] = float(re.search(r"\bcapacitance : ([\d.e-]+);", p).group(1))
    for t in re.finditer(r"timing \(\) \{(.*?)\n      \}", p, re.S):
        kind = re.search(r"timing_type : (\w+)_rising", t.group(1))
        if kind and kind.group(1) in ("recovery", "removal"):
            c = re.search(r"rise_constraint \(\w+\) \{(.*?values \(.*?\);)", t.group(1), re.S).group(1)
            a = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', c).group(1).split(",")]
            b = [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', c).group(1).split(",")]
            rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', c.split("values", 1)[1])]
            out[kind.group(1)] = lookup(a, b, rows, REF_SLEW, REF_SLEW)
    return out


def _kit_constraint(lib: str, cell: str, kind: str, edge: str) -> float:
    m = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", lib, re.S).group(1)
    p = re.search(r"pin \(D\) \{(.*?)\n    \}", m, re.S).group(1)
    for t in re.finditer(r"timing \(\) \{(.*?)\n      \}", p, re.S):
        if f"timing_type : {kind}_rising" in t.group(1):
            v = re.search(rf"{edge}_constraint \(\w+\) \{{(.*?values \(.*?\);)", t.group(1), re.S).group(1)
            i1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', v).group(1).split(",")]
            i2 = [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', v).group(1).split(",")]
            rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', v.split("values", 1)[1])]
            return lookup(i1, i2, rows, REF_SLEW, REF_SLEW)
    raise ValueError(f"{cell}: no {kind}_rising on D")


def kit_liberty(cell: str, corner: str) -> dict:
    from ..verify.viewcheck import liberty_table
    lib = kit_lib(corner)
    out = {}
    for edge in ("rise", "fall"):
        i1, i2, v = liberty_table(lib, cell, "Q", "CLK", f"cell_{edge}")
        out[f"clk_to_q_{edge}"] = lookup(i1, i2, v, REF_SLEW, REF_LOAD)
        for kind in ("setup", "hold"):
            out[f"{kind}_{edge}"] = _kit_constraint(lib, cell, kind, edge)
    m = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", lib, re.S).group(1)
    clk = re.search(r"pin \(CLK\) \{(.*?)\n    \}", m, re.S).group(1)
    out["clk_cap_pf"] = float(re.search(r"\bcapacitance : ([\d.e-]+);", clk).group(1))
    out["leakage_pw"] = float(re.search(r"cell_leakage_power : ([\d.e-]+);", m).group(1))
    return out


def area_um2(dut: str) -> float:
    if dut in REGISTRY:
        return REGISTRY[dut].make().width * T.HEIGHT / 1e6
    w, h = kit_sizes()[dut]
    return w * h


ROWS = (("area um^2", "area", "{:.2f}"), ("clock-to-Q rise ns", "clk_to_q_rise", "{:.4f}"),
        ("clock-to-Q fall ns", "clk_to_q_fall", "{:.4f}"), ("setup D rise ns", "setup_rise", "{:.4f}"),
        ("setup D fall ns", "setup_fall", "{:.4f}"), ("hold D rise ns", "hold_rise", "{:.4f}"),
        ("hold D fall ns", "hold_fall", "{:.4f}"), ("CLK capacitance fF", "clk_cap_ff", "{:.2f}"),
        ("energy/cycle, D idle, fJ", "idle_fj", "{:.1f}"), ("energy/cycle, D activity 0.5, fJ", "active_fj", "{:.1f}"),
        ("static power, mean of states after 100 us, pW", "leakage_pw", "{:.0f}"),
        ("static current, worst state (1 us, 100 us), nA", "static_max_na", "{:.2f}"))
# the clear figures, for flip-flops with RESET_B (reports/dfr.md)
CLEAR_ROWS = (("RESET_B -> Q (clear) ns", "clear_fall", "{:.4f}"), ("recovery RESET_B to CLK ns", "recovery", "{:.4f}"),
              ("removal RESET_B to CLK ns", "removal", "{:.4f}"), ("RESET_B capacitance fF", "rb_cap_ff", "{:.2f}"))


def table(columns: list, corner: str, rows=ROWS) -> str:
    """columns: [(heading, dict of measured values)]"""
    head = "| quantity | " + " | ".join(h for h, _ in columns) + " |"
    lines = [head, "|---" * (len(columns) + 1) + "|"]
    for label, key, f in rows:
        cells = []
        for _, vals in columns:
            x = vals.get(key)
            cells.append("-" if x is None else f.format(x))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def normalise(vals: dict, area: float) -> dict:
    v = dict(vals, area=area)
    if "clk_cap_pf" in v:
        v["clk_cap_ff"] = v["clk_cap_pf"] * 1000
    if "rb_cap_pf" in v:
        v["rb_cap_ff"] = v["rb_cap_pf"] * 1000
    if "idle_pj" in v:
        v["idle_fj"] = v["idle_pj"] * 1000
        v["active_fj"] = v["active_0p5_pj"] * 1000
    return v
