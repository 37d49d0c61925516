# Edits a rule-table row below its rule (M1.b 180 -> 150 nm) before drawing: the
# solution's straps, placed from rule("M1_b"), move 30 nm closer to the rails.
import dataclasses
import runpy
import sys
from pathlib import Path

from lessonfab import rules

rules.RULES["M1_b"] = dataclasses.replace(rules.RULES["M1_b"], value=150)
sys.argv = [sys.argv[0], sys.argv[1]]
runpy.run_path(str(Path(__file__).resolve().parents[3] / "labs" / "lab1" / "solution.py"), run_name="__main__")
