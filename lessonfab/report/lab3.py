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
from .ffcompare import BUILD, ROOT, area_um2, normalise

CELLS = tuple(c for c in ("tspc15_x1", "lrff_x1", "tgff_x1") if c in REGISTRY)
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
        ("leakage (mean of states) pW", "leakage_pw", "{:.0f}"), ("highest clock captured GHz", "fmax", "{:.2f}"),
        ("slowest CLK edge characterised ns", "max_clk_slew", "{}"), ("largest Q load characterised pF", "max_load", "{}"))


def _json(path):
    return json.loads(path.read_text())


def extracted_census(cell: str) -> dict:
    return census(devices((BUILD / "lvs" / f"ctx_{cell}" / f"ctx_{cell}_extracted.cir").read_text()))


def column(cell: str, corner: str) -> dict:
    v = normalise(_json(BUILD / "ffcompare" / f"{cell}_{corner}.json"), area_um2(cell))
    v.update(extracted_census(cell))
    v["fmax"] = _json(BUILD / "lab3" / f"{cell}_fmax_{corner}.json")["ghz"]
    v["max_clk_slew"], v["max_load"] = max(clk_slews(cell)), max(load_axis(cell))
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
             "the ranges each cell is characterised over (its Liberty's max_transition on CLK and "
             "max_capacitance on Q): beyond them the single-phase cells fail, measured (see "
             "lessonfab/cells/__init__.py). Energy per cycle is drawn from the cell's VDD pin; the rows "
             "after it add what the clock's driver spends on the CLK pin (C_CLK x VDD^2), so that cells "
             "clocking gates directly and cells with their own clock inverters compare fairly. "
             "'leakage' is the mean static supply current over the (CLK, D, Q) states after 300 ns: "
             "in a single-phase cell a dynamic node left floating drifts, and a half-on stack then "
             "draws current in the clock-high states (lessonfab/char/sequential.py leakage()).", ""]
    for corner in CORNERS:
        parts += [f"## {corner}", "", side_by_side(corner), ""]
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
