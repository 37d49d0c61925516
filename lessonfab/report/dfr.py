"""reports/dfr.md: tgffr_x1 (asynchronous active-low reset) beside the kit's
sg13g2_dfrbpq_1 on one bench (report/ffcompare.py), with the clear figures, and its
targets from issue 14 (area, clock-to-Q at typ) for reports/unmet.md."""
from ..cells import REGISTRY
from ..views.verilog import REF_LOAD, REF_SLEW
from .ffcompare import CLEAR_ROWS, ROOT, ROWS, area_um2, kit_clear_liberty, kit_liberty, normalise, table
from .lab2 import measured

OURS = "tgffr_x1"
PEER = REGISTRY[OURS].kit_peer if OURS in REGISTRY else "sg13g2_dfrbpq_1"
CORNERS = ("typ", "slow")
AREA_MAX = 0.75      # x the kit peer's area (issue 14)
CQ_MAX = 1.10        # x the kit peer's clock-to-Q at typ on the same bench (issue 14)
SOURCE = "issue 14"


def ratios() -> tuple:
    a = area_um2(OURS) / area_um2(PEER)
    t, p = measured(OURS, "typ"), measured(PEER, "typ")
    cq, cqp = max(t["clk_to_q_rise"], t["clk_to_q_fall"]), max(p["clk_to_q_rise"], p["clk_to_q_fall"])
    return a, cq, cqp


def comparison() -> str:
    parts = [f"Measured with one bench (lessonfab/report/ffcompare.py) on Magic C-only extracted netlists: "
             f"ours, and the kit's {PEER} extracted from the kit's own GDS. CLK, D and RESET_B slew {REF_SLEW} ns "
             f"(20-80 %), Q load {REF_LOAD} pF for clock-to-Q and the clear arc (RESET_B falling to Q falling, "
             "CLK low), 5 fF for setup/hold, recovery/removal and energy. Setup/hold and recovery: clock-to-Q "
             "pushed out by 10 %; removal: the edge captures nothing (Q stays below 20 % VDD). "
             "'kit Liberty' is the kit's own tables at the same point (interpolated).", ""]
    for corner in CORNERS:
        cols = [(f"{OURS} (ours)", normalise(measured(OURS, corner), area_um2(OURS))),
                (f"{PEER} (our bench)", normalise(measured(PEER, corner), area_um2(PEER))),
                (f"{PEER} (kit Liberty)", normalise({**kit_liberty(PEER, corner), **kit_clear_liberty(PEER, corner)},
                                                    area_um2(PEER)))]
        parts += [f"### {corner}", "", table(cols, corner, ROWS + CLEAR_ROWS), ""]
    a, cq, cqp = ratios()
    parts += [f"Targets (issue 14): area {a:.2f}x {PEER} (at most {AREA_MAX:.2f}x: {'met' if a <= AREA_MAX else 'not met'}); "
              f"clock-to-Q at typ {cq:.4f} ns vs {cqp:.4f} ns on the same bench, {cq / cqp:.2f}x "
              f"(at most {CQ_MAX:.2f}x: {'met' if cq <= CQ_MAX * cqp else 'not met'}). Unmet ones are rows of reports/unmet.md.", ""]
    return "\n".join(parts)


def targets() -> list:
    from .unmet import Target
    a, cq, cqp = ratios()
    return [Target(f"{OURS} area / {PEER}", f"<= {AREA_MAX:.2f}x", f"{a:.2f}x ({area_um2(OURS):.2f} vs {area_um2(PEER):.2f} um^2)",
                   "-", a <= AREA_MAX, SOURCE),
            Target(f"{OURS} clock-to-Q / {PEER} (same bench, slew {REF_SLEW} ns, load {REF_LOAD} pF)", f"<= {CQ_MAX:.2f}x",
                   f"{cq / cqp:.2f}x ({cq:.4f} vs {cqp:.4f} ns)", "typ", cq <= CQ_MAX * cqp, SOURCE)]


def write() -> None:
    (ROOT / "reports" / "dfr.md").write_text(f"# {OURS}: a flip-flop with asynchronous active-low reset beside "
                                             f"{PEER}\n\n" + comparison())
