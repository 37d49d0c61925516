"""reports/lab3.md: tspc15_x1, lrff_x1 and tgff_x1 side by side after extraction, the
clock-stop retention at slow, and the paper's own 45 nm table quoted as context (read
from the reference file, never retyped)."""
import json
import re

from ..cells import REGISTRY
from ..char.corners import CORNERS as SPICE_CORNERS
from ..char.sequential import clk_slews, load_axis
from ..verify.devices import census, devices
from ..views.verilog import REF_LOAD, REF_SLEW
from ..char import static
from .ffcompare import BUILD, ROOT, area_um2, normalise, static_columns

CELLS = tuple(c for c in ("tspc15_x1", "lrff_x1", "tgff_x1") if c in REGISTRY)
KIT = "sg13g2_dfrbpq_1"      # the kit's flip-flop on the same static-current bench
CORNERS = ("typ", "slow")
PAPER = ROOT.parent / "shared" / "reference" / "001_85581764d2ef836f.txt"
PAPER_CITE = "../shared/reference/001_85581764d2ef836f.txt, Table 2"
ROWS = (("transistors (extracted layout)", "total", "{}"), ("gates on CLK (extracted layout)", "clock_gates", "{}"),
        ("area um^2", "area", "{:.2f}"), ("clock-to-Q rise ns", "clk_to_q_rise", "{:.4f}"),
        ("clock-to-Q fall ns", "clk_to_q_fall", "{:.4f}"), ("setup D rise ns", "setup_rise", "{:.4f}"),
        ("setup D fall ns", "setup_fall", "{:.4f}"), ("hold D rise ns", "hold_rise", "{:.4f}"),
        ("hold D fall ns", "hold_fall", "{:.4f}"), ("CLK capacitance fF", "clk_cap_ff", "{:.2f}"),
        ("energy/cycle at 250 MHz, D idle, fJ", "idle_fj", "{:.1f}"),
        ("energy/cycle at 250 MHz, D activity 0.5, fJ", "active_fj", "{:.1f}"),
        ("CLK driver's energy/cycle (C_CLK x VDD^2), fJ", "clk_drive_fj", "{:.1f}"),
        ("total at 250 MHz, D idle, fJ", "idle_total_fj", "{:.1f}"),
        ("total at 250 MHz, D activity 0.5, fJ", "active_total_fj", "{:.1f}"),
        ("static power, mean of states after 100 us, pW", "leakage_pw", "{:.0f}"),
        ("static current, worst state, nA", "static_max_na", "{:.2f}"), ("highest clock captured GHz", "fmax", "{:.2f}"),
        ("slowest CLK edge characterised (setup/hold) ns", "max_clk_slew", "{}"),
        ("widest CLK edge it captures with (measured, max_transition) ns", "clk_bound", "{:g}"),
        ("largest Q load characterised pF", "max_load", "{}"))


def _json(path):
    return json.loads(path.read_text())


def extracted_census(cell: str) -> dict:
    return census(devices((BUILD / "lvs" / f"ctx_{cell}" / f"ctx_{cell}_extracted.cir").read_text()))


def column(cell: str, corner: str) -> dict:
    v = normalise({**_json(BUILD / "ffcompare" / f"{cell}_{corner}.json"), **static_columns(cell, corner)},
                  area_um2(cell))
    v.update(extracted_census(cell))
    v["fmax"] = _json(BUILD / "lab3" / f"{cell}_fmax_{corner}.json")["ghz"]
    v["max_clk_slew"], v["max_load"] = max(clk_slews(cell)), max(load_axis(cell))
    v["clk_bound"] = _json(BUILD / "char" / corner / f"{cell}.pulse.json")["max_clk_slew"]["bound"]
    # the VDD pin's energy leaves out what the clock's driver spends charging CLK's gates:
    # a single-phase cell puts its clock on gates, a two-phase one on its own inverters
    v["clk_drive_fj"] = v["clk_cap_ff"] * SPICE_CORNERS[corner].vdd ** 2
    v["idle_total_fj"] = v["idle_fj"] + v["clk_drive_fj"]
    v["active_total_fj"] = v["active_fj"] + v["clk_drive_fj"]
    return v


def side_by_side(corner: str) -> str:
    cols = {c: column(c, corner) for c in CELLS}
    lines = ["| quantity | " + " | ".join(CELLS) + " |", "|---" * (len(CELLS) + 1) + "|"]
    for label, key, f in ROWS:
        lines.append(f"| {label} | " + " | ".join(f.format(cols[c][key]) for c in CELLS) + " |")
    return "\n".join(lines)


def static_table(corner: str) -> str:
    """Per (CLK, D, Q) state: the worst current (nA) over both holds and both ways of reaching
    it, for every flip-flop and the kit's; a state not kept is marked."""
    duts = CELLS + (KIT,)
    worst = {d: static.worst(static.load(BUILD, d, corner)) for d in duts}
    states = list(worst[CELLS[0]])
    lines = ["| state | " + " | ".join(f"{d} nA" for d in duts) + " | " + " | ".join(f"{d} pW" for d in duts) + " |",
             "|---" * (2 * len(duts) + 1) + "|"]
    for st in states:
        na = [f"{worst[d][st][0]:.3g}" + ("" if worst[d][st][2] else " (lost)") for d in duts]
        pw = [f"{worst[d][st][1]:.3g}" for d in duts]
        lines.append(f"| {st} | " + " | ".join(na) + " | " + " | ".join(pw) + " |")
    return "\n".join(lines)


def retention() -> str:
    lines = ["| cell | clock stopped | Q held | after 1 ms | Q at the end V |", "|---|---|---|---|---|"]
    for cell in CELLS:
        r = _json(BUILD / "lab3" / f"{cell}_retention.json")
        for case in r["cases"]:
            lost = case["lost_after_s"]
            verdict = "kept" if lost is None else f"lost within {lost * 1e6:g} us"
            lines.append(f"| {cell} | {'high' if case['clock'] else 'low'} | {case['q']} | {verdict} | "
                         f"{case['q_end_v']:.3f} |")
    return "\n".join(lines)


def paper_table() -> str:
    """The paper's Table 2 rows as they stand in the reference file (tab-separated)."""
    text = PAPER.read_text()
    i = text.index("Table.2")
    rows = []
    for line in text[i:].splitlines()[1:]:
        if not line.strip():
            if rows:
                break
            continue
        rows.append([c.strip() for c in line.split("\t")])
    head, body = rows[0], rows[1:]
    out = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    out += ["| " + " | ".join(r) + " |" for r in body]
    return "\n".join(out)


def write() -> None:
    parts = ["# Lab 3: single-phase flip-flops beside tgff_x1, after extraction", "",
             "Every number below is measured by the main job on Magic C-only extracted netlists "
             "(lessonfab/report/ffcompare.py for timing, energy and leakage; lessonfab/char/capture.py for the "
             f"highest clock and the clock stop). CLK and D slew {REF_SLEW} ns (20-80 %), Q load {REF_LOAD} pF "
             "for clock-to-Q, 5 fF for setup/hold, energy and the capture benches. Setup/hold criterion: "
             "clock-to-Q pushed out by 10 %. Highest clock: a seeded 24-bit pattern with D moving a quarter "
             "period after each rising edge, every sample of Q within 10 % of its rail. Device counts come "
             "from the kit's LVS extraction of the layout, not from the schematic. The last two rows are "
             "the ranges each cell is characterised over and the widest CLK edge it was measured to capture "
             "with (its Liberty's CLK max_transition, lessonfab/char/pulse.py; the clock-to-Q table has a row "
             "there, setup/hold stop at the characterised edge) and its max_capacitance on Q: beyond that load "
             "the single-phase cells fail, measured (see lessonfab/cells/__init__.py). Energy per cycle is drawn from the cell's VDD pin; the rows "
             "after it add what the clock's driver spends on the CLK pin (C_CLK x VDD^2), so that cells "
             "clocking gates directly and cells with their own clock inverters compare fairly. "
             "Static power and current come from the static-current bench (lessonfab/char/static.py): "
             "each (CLK, D, Q) state reached by a capture sequence (the opposite value stored first, D moving "
             "2 ns before the capturing edge, then to its final value while CLK is high or after it fell), "
             "held 1 us and 100 us; current is the VDD pin's (nA), power that of every source (pW); the "
             "Liberty's leakage_power per state is the power after 100 us.", ""]
    for corner in CORNERS:
        parts += [f"## {corner}", "", side_by_side(corner), ""]
    parts += ["## Static current per state", "",
              f"The worst of the two holds (1 us, 100 us) and of the ways of reaching each state; the kit's "
              f"{KIT} (RESET_B high) extracted from the kit's GDS, on the same bench. '(lost)': Q (or a "
              "state) was no longer within 10 % of its rail at one of the holds.", ""]
    for corner in CORNERS:
        parts += [f"### {corner} ({SPICE_CORNERS[corner].lib}, {SPICE_CORNERS[corner].vdd} V, "
                  f"{SPICE_CORNERS[corner].temp} C)", "", static_table(corner), ""]
    parts += ["## Holding state with the clock stopped (slow: mos_ss, 1.08 V, 125 C)", "",
              "A value is captured, D then holds the opposite value, and the clock stands high or low for "
              "1 ms before one more edge (which must capture D). 'lost within t': the first of the sample "
              "times 10 ns, 30 ns, 100 ns, ... at which Q was no longer within 10 % of its value.", "",
              retention(), "",
              "What this means for lab 4 (configuration storage, clocked only while loading): a "
              "configuration cell must hold its bit with the clock stopped at either level for as long "
              "as the fabric runs. Only a cell that keeps every row above qualifies; a dynamic TSPC node "
              "leaks away in microseconds at 125 C.", "",
              "## The paper's own figures (context only, not measured here)", "",
              f"Quoted from {PAPER_CITE} (gpdk 45 nm, 1 V, 250 MHz, Cadence Virtuoso). Different "
              "process, supply and sizing: these are not comparable with the tables above.", "",
              paper_table(), ""]
    (ROOT / "reports" / "lab3.md").write_text("\n".join(parts))
    readme = ROOT / "labs" / "lab3" / "README.md"
    text = readme.read_text()
    i, j = text.index(README_BEGIN) + len(README_BEGIN), text.index(README_END)
    readme.write_text(text[:i] + "\n" + figures() + "\n" + text[j:])


README_BEGIN, README_END = "<!-- BEGIN GENERATED: lab 3 figures -->", "<!-- END GENERATED: lab 3 figures -->"


def figures() -> str:
    """The numbers behind the choices, for the handout: after extraction, same benches."""
    cols = {c: {k: column(c, k) for k in CORNERS} for c in CELLS}
    ret = {c: _json(BUILD / "lab3" / f"{c}_retention.json")["cases"] for c in CELLS}
    rows = [("area um^2", lambda c: f"{cols[c]['typ']['area']:.2f}"),
            ("static current, worst state, typ / slow nA",
             lambda c: f"{cols[c]['typ']['static_max_na']:.2f} / {cols[c]['slow']['static_max_na']:.2f}"),
            ("clock-to-Q rise / fall, typ ns",
             lambda c: f"{cols[c]['typ']['clk_to_q_rise']:.3f} / {cols[c]['typ']['clk_to_q_fall']:.3f}"),
            ("clock-to-Q rise / fall, slow ns",
             lambda c: f"{cols[c]['slow']['clk_to_q_rise']:.3f} / {cols[c]['slow']['clk_to_q_fall']:.3f}"),
            ("highest clock captured, typ / slow GHz",
             lambda c: f"{cols[c]['typ']['fmax']:.2f} / {cols[c]['slow']['fmax']:.2f}"),
            ("states kept with the clock stopped 1 ms (slow)",
             lambda c: f"{sum(x['lost_after_s'] is None for x in ret[c])} of {len(ret[c])}")]
    before = TSPC15_CLK_TO_Q_BEFORE
    lines = [f"Measured by `make` after extraction (CLK slew {REF_SLEW} ns, Q load {REF_LOAD} pF for clock-to-Q); "
             f"tspc15_x1 as issue 5 left it: clock-to-Q {before[('typ', 'rise')]} / {before[('typ', 'fall')]} ns "
             f"typ, {before[('slow', 'rise')]} / {before[('slow', 'fall')]} ns slow, microamps with CLK high "
             "(issue 12).", "",
             "| figure | " + " | ".join(CELLS) + " |", "|---" * (len(CELLS) + 1) + "|"]
    lines += [f"| {label} | " + " | ".join(f(c) for c in CELLS) + " |" for label, f in rows]
    return "\n".join(lines)


# issue 12's bounds; tspc15_x1's clock-to-Q before it (reports/lab3.md at d5a67e2, typ and slow,
# CLK slew 0.174 ns, 23.4 fF): the re-connected cell may be no slower
STATIC_BOUND_NA = {"typ": 2.0, "slow": 10.0}
TSPC15_CLK_TO_Q_BEFORE = {("typ", "rise"): 0.4165, ("typ", "fall"): 0.3532,
                          ("slow", "rise"): 0.6399, ("slow", "fall"): 0.6475}
def targets() -> list:
    """Issue 12's figures for lab 3's flip-flops, from the main job's measurements."""
    from ..grade.seqchecks import WIDEN, widened_feet
    from .unmet import Target
    src = "issue 12"
    out = []
    for cell in ("tspc15_x1", "lrff_x1"):
        for corner, bound in STATIC_BOUND_NA.items():
            worst = static.worst(static.load(BUILD, cell, corner))
            when, (na, _, kept) = max(worst.items(), key=lambda kv: kv[1][0])
            out.append(Target(f"{cell} static current, every (CLK, D, Q) state", f"<= {bound:g} nA",
                              f"{na:.3g} nA ({when})", corner, na <= bound, src))
    r = _json(BUILD / "lab3" / "lrff_x1_retention.json")
    lost = [c for c in r["cases"] if c["lost_after_s"] is not None]
    out.append(Target("lrff_x1 keeps Q with the clock stopped 1 ms (high and low, Q = 0 and 1)", "4 of 4 kept",
                      f"{4 - len(lost)} of 4 kept" + "".join(f"; Q = {c['q']} lost within {c['lost_after_s'] * 1e6:g} us "
                                                          f"with CLK {'high' if c['clock'] else 'low'}" for c in lost),
                      "slow", not lost, src))
    for cell in CELLS:
        cap = _json(BUILD / "lab3" / f"{cell}_capture250.json")
        for corner in ("typ", "slow", "fast"):
            errs = cap[corner]
            out.append(Target(f"{cell} captures at 250 MHz after extraction", "every sample right",
                              "every sample right" if not errs else f"{len(errs)} wrong, first {errs[0][0]}",
                              corner, not errs, src))
    for (corner, edge), before in TSPC15_CLK_TO_Q_BEFORE.items():
        now = _json(BUILD / "ffcompare" / f"tspc15_x1_{corner}.json")[f"clk_to_q_{edge}"]
        out.append(Target(f"tspc15_x1 clock-to-Q {edge} (slew {REF_SLEW} ns, load {REF_LOAD} pF)",
                          f"<= {before} ns (before issue 12)", f"{now:.4f} ns", corner, now <= before, src))
    name, ok, msg = widened_feet((BUILD / "lvs" / "ctx_tspc15_x1" / "ctx_tspc15_x1_extracted.cir").read_text())
    out.append(Target("tspc15_x1 " + name, f">= {WIDEN}x", msg, "-", ok, src))
    return out
