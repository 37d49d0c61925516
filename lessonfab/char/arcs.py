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
    """One arc per (output, input that can move it). Configuration inputs (static) and
    complement pins have none; the side inputs of a three-state cell keep it driving."""
    found = []
    free = spec.free_inputs
    for out, fn in spec.outputs:
        for pin in free:
            if pin in spec.static:
                continue
            others = [p for p in free if p != pin]
            for vals in product((0, 1), repeat=len(others)):
                env = dict(zip(others, vals))
                full = {v: spec.assign({**env, pin: b}) for v, b in (("lo", 0), ("hi", 1))}
                if spec.three_state and any(evaluate(spec.three_state, f) for f in full.values()):
                    continue
                lo, hi = evaluate(fn, full["lo"]), evaluate(fn, full["hi"])
                if lo != hi:
                    side = {k: v for k, v in full["lo"].items() if k != pin}
                    found.append(Arc(pin, out, hi > lo, tuple((p, side[p]) for p in spec.inputs if p != pin)))
                    break
    return found


def states(spec: CellSpec) -> list:
    """Every assignment of the free inputs (complements follow), for leakage:
    [((pin, value), ...)] in port order."""
    free = spec.free_inputs
    out = []
    for v in product((0, 1), repeat=len(free)):
        full = spec.assign(dict(zip(free, v)))
        out.append(tuple((p, full[p]) for p in spec.inputs))
    return out
