"""Timing arcs of a combinational cell, found from its Liberty function."""
from dataclasses import dataclass
from itertools import product

from ..cells import CellSpec, evaluate


@dataclass(frozen=True)
class Arc:
    pin: str          # related (input) pin
    out: str
    positive: bool    # positive_unate (output follows the input)
    side: tuple       # ((other input, 0/1), ...) that sensitises the arc


def arcs(spec: CellSpec) -> list:
    found = []
    for out, fn in spec.outputs:
        for pin in spec.inputs:
            others = [p for p in spec.inputs if p != pin]
            for vals in product((0, 1), repeat=len(others)):
                env = dict(zip(others, vals))
                lo, hi = evaluate(fn, {**env, pin: 0}), evaluate(fn, {**env, pin: 1})
                if lo != hi:
                    found.append(Arc(pin, out, hi > lo, tuple(env.items())))
                    break
    return found


def states(spec: CellSpec) -> list:
    """Every input assignment, for leakage: [((pin, value), ...)]."""
    return [tuple(zip(spec.inputs, v)) for v in product((0, 1), repeat=len(spec.inputs))]
