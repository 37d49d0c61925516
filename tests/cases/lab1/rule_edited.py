# Edits a rule-table row below its rule (M1.b 180 -> 150 nm) before drawing.
import dataclasses
import sys
from pathlib import Path

from lessonfab import rules
from lessonfab.cells import REGISTRY
from lessonfab.draw.canvas import write_gds

rules.RULES["M1_b"] = dataclasses.replace(rules.RULES["M1_b"], value=150)
write_gds([REGISTRY["inv_x1"].make().to_gdstk()], Path(sys.argv[1]) / "inv_x1.gds")
