"""reports/lab2.md and the comparison table in labs/lab2/README.md (between markers)."""
import json
from pathlib import Path

from ..views.verilog import REF_LOAD, REF_SLEW
from .ffcompare import BUILD, ROOT, area_um2, kit_liberty, normalise, static_columns, table

OURS = "tgff_x1"
KIT = ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")
DUTS = (OURS,) + KIT
CORNERS = ("typ", "slow")
BEGIN, END = "<!-- BEGIN GENERATED: kit comparison -->", "<!-- END GENERATED: kit comparison -->"


def measured(dut: str, corner: str) -> dict:
    return {**json.loads((BUILD / "ffcompare" / f"{dut}_{corner}.json").read_text()), **static_columns(dut, corner)}


def comparison() -> str:
    parts = [f"Measured with one bench (lessonfab/report/ffcompare.py) on Magic C-only extracted netlists: "
             f"ours, and the kit's cells extracted from the kit's own GDS. CLK and D slew {REF_SLEW} ns (20-80 %), "
             f"Q load {REF_LOAD} pF for clock-to-Q, 5 fF for setup/hold and energy; setup/hold criterion: "
             "clock-to-Q pushed out by 10 %. Energy per cycle from VDD at 250 MHz. Static power and current: "
             "each (CLK, D, Q) state reached by a capture sequence and held 100 us (lessonfab/char/static.py). "
             "'kit Liberty' columns are the kit's own tables at the same point (interpolated).", ""]
    for corner in CORNERS:
        cols = [(f"{OURS} (ours)", normalise(measured(OURS, corner), area_um2(OURS)))]
        for k in KIT:
            cols.append((f"{k} (our bench)", normalise(measured(k, corner), area_um2(k))))
            cols.append((f"{k} (kit Liberty)", normalise(kit_liberty(k, corner), area_um2(k))))
        parts += [f"### {corner}", "", table(cols, corner), ""]
    peer = KIT[0]
    a = area_um2(OURS) / area_um2(peer)
    t = measured(OURS, "typ")
    p = measured(peer, "typ")
    cq = max(t["clk_to_q_rise"], t["clk_to_q_fall"])
    cqp = max(p["clk_to_q_rise"], p["clk_to_q_fall"])
    parts += ["Goals (reported as measured): "
              f"area {a:.2f}x {peer} (goal at most 0.60x: {'met' if a <= 0.6 else 'not met'}); "
              f"clock-to-Q at typ {cq:.4f} ns vs {cqp:.4f} ns on the same bench "
              f"(goal no worse: {'met' if cq <= cqp else 'not met'}).", ""]
    return "\n".join(parts)


def targets() -> list:
    """Lab 2's goals for tgff_x1 (labs/lab2/README.md): area and clock-to-Q at typ."""
    from .unmet import Target
    peer = KIT[0]
    a = area_um2(OURS) / area_um2(peer)
    t, p = measured(OURS, "typ"), measured(peer, "typ")
    cq, cqp = max(t["clk_to_q_rise"], t["clk_to_q_fall"]), max(p["clk_to_q_rise"], p["clk_to_q_fall"])
    src = "labs/lab2/README.md, issue 12"
    return [Target(f"{OURS} area / {peer}", "<= 0.60x", f"{a:.2f}x", "-", a <= 0.6, src),
            Target(f"{OURS} clock-to-Q / {peer} (same bench, slew {REF_SLEW} ns, load {REF_LOAD} pF)", "<= 1.00x",
                   f"{cq / cqp:.2f}x ({cq:.4f} vs {cqp:.4f} ns)", "typ", cq <= cqp, src)]


def write() -> None:
    body = comparison()
    (ROOT / "reports" / "lab2.md").write_text("# Lab 2: tgff_x1 beside the kit's flip-flops\n\n" + body)
    readme = ROOT / "labs" / "lab2" / "README.md"
    text = readme.read_text()
    i, j = text.index(BEGIN) + len(BEGIN), text.index(END)
    readme.write_text(text[:i] + "\n" + body + "\n" + text[j:])
