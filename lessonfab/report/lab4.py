"""reports/lab4.md: cfglat_x1 beside the kit's latches on one bench, the two
configuration chains side by side, the stopped-clock table, and area per configuration
bit for the chain and the frame scheme. Also lab 4's targets for reports/unmet.md.

bench(dut, corner): one latch on the lab 4 bench (lessonfab/char/latch.py) at the
reference point: enable and D slew REF_SLEW, Q load REF_LOAD (QN, where there is one, at
1 fF: the kit's latches have Q only): D -> Q, enable -> Q, setup and hold to the closing
edge, the least write pulse, energy per write, static current per state. The kit's cells
are extracted from the kit's GDS (read-only) and their results cached under build/kit/,
keyed by the hashes of the kit's GDS and CDL and of the bench's source.
"""
import hashlib
import json
from pathlib import Path

from .. import cost
from .. import template as T
from ..cells import REGISTRY
from ..char import latch
from ..views.verilog import REF_LOAD, REF_SLEW
from .ffcompare import BUILD, ROOT, area_um2

OURS = "cfglat_x1"
KIT = ("sg13g2_dlhq_1", "sg13g2_dllrq_1")
DUTS = (OURS,) + KIT
CORNERS = ("typ", "slow")
FABULOUS_PEER = "sg13g2_dlhq_1"   # the latch FABulous places for every configuration bit on SG13G2
AREA_TARGET = 0.5                 # x the peer's area (issue 13)
GRADE_TARGET_S = 180
PULSE_SLEW = latch.CONSTRAINT_SLEWS_NS[0]


def _kit_key(dut: str) -> str:
    from ..kit import kit_gds
    from ..verify.tools import pdk
    h = hashlib.sha256()
    for f in (kit_gds(), pdk() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl",
              Path(latch.__file__), Path(__file__)):
        h.update(Path(f).read_bytes())
    return h.hexdigest()[:16]


def _net(dut: str) -> Path:
    if dut in REGISTRY:
        return (BUILD / "pex" / dut / f"{dut}_c.spice").resolve()
    from .ffcompare import netlist
    return netlist(dut)


def measure(dut: str, corner: str) -> dict:
    net = _net(dut)
    work, log = BUILD / "lab4" / dut / corner, []
    tim = latch.timing(dut, net, corner, work / "timing", log, slews=(REF_SLEW,), loads=(REF_LOAD,), load_all=False)
    cons = latch.constraints(dut, net, corner, work / "cons", log, kinds=("setup", "hold"), slews=(REF_SLEW,))
    # the least pulse at the fastest edge: at REF_SLEW every latch here writes with the
    # narrowest full-swing pulse (0.76 ns, edges not overlapping), which tells them apart not
    pulse = latch.constraints(dut, net, corner, work / "pulse", log, kinds=("pulse",), slews=(PULSE_SLEW,))
    st = latch.static(dut, net, corner, work / "static", log)
    q = latch.pins_of(dut).q
    t = tim["outputs"][q]
    e = latch.write_energy_pj(tim, q, 0, 0)
    caps = tim["pin_caps"]
    lp = latch.pins_of(dut)
    return {"dut": dut, "corner": corner, "area": area_um2(dut),
            "d_q_rise": t["d_rise"][0][0], "d_q_fall": t["d_fall"][0][0],
            "en_q_rise": t["en_rise"][0][0], "en_q_fall": t["en_fall"][0][0],
            "setup_rise": cons["setup_rise"][0][0], "setup_fall": cons["setup_fall"][0][0],
            "hold_rise": cons["hold_rise"][0][0], "hold_fall": cons["hold_fall"][0][0],
            "pulse": max(pulse["pulse_rise"][0], pulse["pulse_fall"][0]),
            "write_new_fj": e["new_value"] * 1000, "write_same_fj": e["same_value"] * 1000,
            "d_cap_ff": (caps[lp.d]["rise"] + caps[lp.d]["fall"]) / 2 * 1000,
            "en_cap_ff": (caps[lp.en]["rise"] + caps[lp.en]["fall"]) / 2 * 1000,
            "static": st, "log": log}


def bench(dut: str, corner: str) -> dict:
    import time
    t0 = time.time()
    out = BUILD / "lab4" / f"{dut}_{corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    cache = None
    if dut not in REGISTRY:
        cache = BUILD / "kit" / dut / f"lab4_{corner}_{_kit_key(dut)}.json"
        if cache.exists():
            out.write_text(cache.read_text())
            return {"json": str(out), "cached": True, "seconds": round(time.time() - t0, 1)}
    r = measure(dut, corner)
    r["seconds"] = round(time.time() - t0, 1)
    out.write_text(json.dumps(r, indent=1))
    if cache:
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(out.read_text())
    return {"json": str(out), "cached": False, "seconds": r["seconds"]}


def measured(dut: str, corner: str) -> dict:
    return json.loads((BUILD / "lab4" / f"{dut}_{corner}.json").read_text())


def chain_result(kind: str, what: str) -> dict:
    return json.loads((BUILD / "chain" / f"{kind}_{what}.json").read_text())


ROWS = (("area um^2", "area", "{:.2f}"), ("D -> Q rise ns", "d_q_rise", "{:.4f}"), ("D -> Q fall ns", "d_q_fall", "{:.4f}"),
        ("enable -> Q rise ns", "en_q_rise", "{:.4f}"), ("enable -> Q fall ns", "en_q_fall", "{:.4f}"),
        ("setup D rise ns", "setup_rise", "{:.4f}"), ("setup D fall ns", "setup_fall", "{:.4f}"),
        ("hold D rise ns", "hold_rise", "{:.4f}"), ("hold D fall ns", "hold_fall", "{:.4f}"),
        (f"least write pulse ns (enable slew {PULSE_SLEW} ns)", "pulse", "{:.4f}"), ("energy per write, new value, fJ", "write_new_fj", "{:.1f}"),
        ("energy per write, same value, fJ", "write_same_fj", "{:.1f}"), ("D capacitance fF", "d_cap_ff", "{:.2f}"),
        ("enable capacitance fF", "en_cap_ff", "{:.2f}"))


def latch_table(corner: str) -> str:
    cols = [(d, measured(d, corner)) for d in DUTS]
    lines = ["| quantity | " + " | ".join(d for d, _ in cols) + " |", "|---" * (len(cols) + 1) + "|"]
    for label, key, f in ROWS:
        lines.append(f"| {label} | " + " | ".join(f.format(v[key]) for _, v in cols) + " |")
    for k, (e, d, q) in enumerate(latch.STATES):
        cells = []
        for _, v in cols:
            s = v["static"][k]
            cells.append(f"{s['na_1us']:.3f} / {s['na_100us']:.3f}")
        lines.append(f"| static current nA, 1 us / 100 us: enable {'open' if e else 'closed'}, D={d}, Q={q} | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines)


def _chain_cells_area(ff: str) -> float:
    return area_um2(ff) + area_um2(OURS)


def chains_table() -> str:
    from ..chain.plan import CHAINS
    kinds = list(CHAINS)
    head = "| quantity | " + " | ".join(f"{CHAINS[k].name} ({CHAINS[k].ff})" for k in kinds) + " |"
    lines = [head, "|---" * (len(kinds) + 1) + "|"]

    def row(label, fn):
        lines.append(f"| {label} | " + " | ".join(fn(k) for k in kinds) + " |")
    row("bits, rows", lambda k: f"{CHAINS[k].bits}, {CHAINS[k].rows}")
    row("block area um^2 (taps and wiring included)", lambda k: f"{CHAINS[k].width * CHAINS[k].height / 1e6:.1f}")
    row("block area per bit um^2", lambda k: f"{CHAINS[k].width * CHAINS[k].height / 1e6 / CHAINS[k].bits:.2f}")
    row("flip-flop + latch area per bit um^2 (cells only)", lambda k: f"{_chain_cells_area(CHAINS[k].ff):.2f}")
    row("kit DRC errors (full deck, no density)", lambda k: str(chain_result(k, "drc")["errors"]))
    row("kit LVS against the cells' CDL", lambda k: "match" if chain_result(k, "lvs")["match"] else "MISMATCH")
    for c in CORNERS:
        def ok(k, c=c):
            r = chain_result(k, c)
            return "every latch and flip-flop right" if r["ok"] else f"{len(r['wrong'])}+ wrong ({', '.join(r['wrong'][:4])} ...)"
        row(f"load, WE pulse, read back ({c})", ok)
        row(f"energy to load {CHAINS[kinds[0]].bits} bits at 50 MHz, VDD, pJ ({c})",
            lambda k, c=c: f"{chain_result(k, c)['load_pj']['VDD']:.2f}")
        row(f"energy to load, CLK driver (C_CLK x VDD^2 per edge), pJ ({c})",
            lambda k, c=c: f"{chain_result(k, c)['load_pj']['CLK driver']:.2f}")
        row(f"energy of the WE pulse, VDD + WE driver, pJ ({c})",
            lambda k, c=c: f"{sum(chain_result(k, c)['write_pj'].values()):.3f}")
    return "\n".join(lines)


def stop_table() -> str:
    from ..chain.plan import CHAINS
    lines = ["| block | clock stopped | latches wrong at the end | flip-flops wrong at the end | chain lost by | latches lost by | solver |",
             "|---|---|---|---|---|---|---|"]
    for k in CHAINS:
        r = chain_result(k, "stop")
        for lv in ("high", "low"):
            x = r[lv]
            lost = "kept" if x["chain_lost_after_s"] is None else f"{x['chain_lost_after_s'] * 1e6:g} us"
            llost = "kept" if x["latches_lost_after_s"] is None else f"{x['latches_lost_after_s'] * 1e6:g} us"
            lines.append(f"| {CHAINS[k].name} | {lv}, {r['hold_s'] * 1e3:g} ms | {x['latches_wrong_at_end']} of {CHAINS[k].bits} | "
                         f"{x['chain_wrong_at_end']} of {CHAINS[k].bits} | {lost} | {llost} | {r['solver']} |")
    return "\n".join(lines)


def area_per_bit() -> str:
    from ..chain.plan import CHAINS
    fab = area_um2(FABULOUS_PEER)
    ours = area_um2(OURS)
    lines = ["| scheme | um^2 per configuration bit | / FABulous |", "|---|---|---|",
             f"| FABulous frame scheme: {FABULOUS_PEER} per bit (its area) | {fab:.2f} | 1.00 |",
             f"| frame scheme with {OURS} (latch only: frame strobe on WE, data line on D) | {ours:.2f} | {ours / fab:.2f} |"]
    for k, ch in CHAINS.items():
        a = _chain_cells_area(ch.ff)
        b = ch.width * ch.height / 1e6 / ch.bits
        lines.append(f"| chain + latch, {ch.ff} + {OURS} (cells; whole block with taps and wiring) | {a:.2f} ({b:.2f}) | "
                     f"{a / fab:.2f} ({b / fab:.2f}) |")
    return "\n".join(lines)


def write() -> None:
    parts = ["# Lab 4: configuration storage", "",
             f"Generated by lessonfab/report/lab4.py from the main job's measurements (Magic C-only extractions, "
             f"the kit's models). Latch bench (lessonfab/char/latch.py): enable and D slew {REF_SLEW} ns (20-80 %), "
             f"Q load {REF_LOAD} pF (QN at 1 fF), setup/hold to the closing enable edge (setup: the latch holds the "
             f"new value; hold: Q moves less than {latch.GLITCH:.0%} of VDD towards the late D), the least write "
             "pulse (50 % to 50 %) that writes a new value, energy per enable pulse from VDD (the load's CV^2 "
             "left out), D and enable capacitance (charge per edge / VDD with the latch open: cfglat_x1's D drives "
             "its storage node through the transmission gate against the keeper, the kit's latches buffer D), "
             "static current in each (enable, D, Q) state reached by a write, after 1 us and 100 us. "
             "The kit's cells are extracted from the kit's GDS; sg13g2_dllrq_1's enable is GATE_N (open low), "
             "RESET_B held high.", ""]
    for c in CORNERS:
        parts += [f"## {OURS} beside the kit's latches ({c})", "", latch_table(c), ""]
    a, fab = area_um2(OURS), area_um2(FABULOUS_PEER)
    parts += [f"{OURS}: {a:.2f} um^2 = {a / fab:.2f}x {FABULOUS_PEER} ({fab:.2f} um^2); target at most "
              f"{AREA_TARGET}x ({AREA_TARGET * fab:.2f} um^2): {'met' if a <= AREA_TARGET * fab else 'NOT met'}.", "",
              "## Area per configuration bit", "", area_per_bit(), "",
              "## The two configuration chains (after extraction of the whole block)", "",
              "Each block: 16 bits in 4 flipped rows (lessonfab/chain), loaded with a seeded pattern at 50 MHz "
              "(D moves a quarter period after each rising edge), one WE pulse (4 ns) with the clock low, then "
              "every latch and flip-flop read back; two more bits shifted and the latches read again.", "",
              chains_table(), "",
              "## The clock stopped (slow: mos_ss, 1.08 V, 125 C)", "",
              "One run per block: load, WE pulse, the clock stands high for 1 ms; it falls, the complement is "
              "loaded, the clock stands low for 1 ms (WE low throughout: the latches must keep the first "
              "pattern). Latches and flip-flops are read 10 ns, 30 ns, 100 ns, ... into each stop; 'lost by t' "
              "is the first reading at which one of them was wrong (so also when a write never took). 'solver': "
              "the ngspice options the run needed (lessonfab/chain/sim.py SOLVER_LADDER).", "",
              stop_table(), ""]
    (ROOT / "reports" / "lab4.md").write_text("\n".join(parts))


def targets() -> list:
    """Lab 4's stated figures (issue 13, labs/lab4/README.md)."""
    import os
    from .unmet import Target, not_measured
    from ..chain.plan import CHAINS
    src = "issue 13, labs/lab4/README.md"
    a, fab = area_um2(OURS), area_um2(FABULOUS_PEER)
    out = [Target(f"{OURS} area / {FABULOUS_PEER}", f"<= {AREA_TARGET}x", f"{a / fab:.2f}x ({a:.2f} um^2)", "-",
                  a <= AREA_TARGET * fab, src)]
    for k, ch in CHAINS.items():
        for c in CORNERS:
            f = BUILD / "chain" / f"{k}_{c}.json"
            fig = f"{ch.name}: every latch holds its bit after load and WE pulse"
            if not f.exists():
                out.append(not_measured(fig, "16 of 16", c, src))
                continue
            r = json.loads(f.read_text())
            out.append(Target(fig, "16 of 16", "all" if r["ok"] else f"wrong: {', '.join(r['wrong'])}", c, r["ok"], src))
        f = BUILD / "chain" / f"{k}_stop.json"
        fig = f"{ch.name}: latches hold with the clock stopped 1 ms high and 1 ms low"
        if not f.exists():
            out.append(not_measured(fig, "16 of 16 both stops", "slow", src))
        else:
            r = json.loads(f.read_text())
            wrong = r["high"]["latches_wrong_at_end"] + r["low"]["latches_wrong_at_end"]
            out.append(Target(fig, "16 of 16 both stops", f"{wrong} wrong readings at the ends", "slow", wrong == 0, src))
    m = BUILD / "manifest.json"
    g = json.loads(m.read_text()).get("grading", {}).get("lab4") if m.exists() else None
    out.append(Target(f"lab 4 graded (reference solution, {cost.cores()} cores)", f"< {GRADE_TARGET_S} s",
                      f"{g['seconds']} s" if g else "not measured", "-", bool(g) and g["seconds"] < GRADE_TARGET_S, src))
    return out
