"""Cell modules state device sizes only: no other numbers than 0, 1, 2 (and the registry's
lab numbers, the second argument of CellSpec)."""
import ast
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "lessonfab" / "cells"
ALLOWED = {0, 1, 2}


def stray_numbers(source: str) -> list:
    """(line, value) of numeric literals outside the SIZES table."""
    tree = ast.parse(source)
    sizes = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "SIZES" for t in node.targets):
            sizes |= {id(n) for n in ast.walk(node.value)}
        if isinstance(node, ast.Call) and getattr(node.func, "id", "") == "CellSpec" and len(node.args) > 1:
            sizes.add(id(node.args[1]))   # the lab a cell belongs to, not a dimension
    return [(n.lineno, n.value) for n in ast.walk(tree)
            if isinstance(n, ast.Constant) and type(n.value) in (int, float)
            and n.value not in ALLOWED and id(n) not in sizes]


@pytest.mark.parametrize("module", sorted(CELLS.glob("*.py")), ids=lambda p: p.name)
def test_cell_module_has_no_hand_placed_numbers(module):
    assert stray_numbers(module.read_text()) == []


def test_the_scan_finds_a_hand_placed_number():
    src = "SIZES = {'inv': {'wn': 740}}\ndef f(c):\n    c.rect(1, 0, 0, 480, 3360)\n"
    assert stray_numbers(src) == [(3, 480), (3, 3360)]
    assert stray_numbers("CellSpec('x', 3, f, None, 'logic', width=480)\n") == [(1, 480)]
