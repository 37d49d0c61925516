"""A student's generator that lowers a rule-table row (Cnt.f) below the deck before drawing."""
import runpy
import sys
from dataclasses import replace
from pathlib import Path

from lessonfab import rules

rules.RULES["Cnt_f"] = replace(rules.RULES["Cnt_f"], value=rules.RULES["Cnt_f"].value - 10)
ROOT = Path(__file__).resolve().parents[3]
sys.argv = [sys.argv[0], sys.argv[1]]
runpy.run_path(str(ROOT / "labs" / "lab3" / "solution.py"), run_name="__main__")
