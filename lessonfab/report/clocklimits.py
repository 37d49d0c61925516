"""The flip-flops' clock limits against the kit's (issue 15): the widest CLK edge each
captures with (its Liberty CLK max_transition, lessonfab/char/pulse.py) beside the kit's
sg13g2_stdcell CLK max_transition, read from the kit's Liberty of the same corner. A
provider of reports/unmet.md: a flip-flop that fails below the kit's value is a row."""
import json
import re

from ..cells import REGISTRY
from ..char.corners import CORNERS
from .ffcompare import BUILD, kit_lib

KIT_FF = "sg13g2_dfrbpq_1"


def kit_clk_max_transition(corner: str) -> float:
    """CLK max_transition of the kit's flip-flop in its Liberty at this corner."""
    m = re.search(rf"cell \({KIT_FF}\) \{{(.*?)\n  \}}", kit_lib(corner), re.S).group(1)
    clk = re.search(r"pin \(CLK\) \{(.*?)\n    \}", m, re.S).group(1)
    return float(re.search(r"max_transition : ([\d.e-]+);", clk).group(1))


def measured(cell: str, corner: str) -> dict:
    return json.loads((BUILD / "char" / corner / f"{cell}.pulse.json").read_text())


def targets() -> list:
    from .unmet import Target
    out = []
    for n, s in REGISTRY.items():
        if s.kind != "seq":
            continue
        for c in CORNERS:
            kit = kit_clk_max_transition(c)
            b = measured(n, c)["max_clk_slew"]["bound"]
            out.append(Target(f"{n} CLK max_transition (widest CLK edge it captures with) / {KIT_FF}'s",
                              f">= {kit:g} ns", f"{b:g} ns", c, b >= kit, "issue 15, README"))
    return out
