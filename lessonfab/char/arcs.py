"""Timing arcs of a combinational cell, found from its Liberty function.

An input whose every sensitising side state gives one sense (unate) has one arc,
characterised at one side state: the one a single side-input change would block most
often (one series path conducting, the slowest case; e.g. aoi21 B1 with one of A1/A2
high, not both low). An input with both senses (xor2's inputs, mux2's select) has one
arc per sense, each at its own side state and marked conditional: the Liberty gives
each a `when`/`sdf_cond` and adds an unconditional non_unate arc, the worse of the two
(views/liberty.py), as the kit's Liberty does.
"""
from dataclasses import dataclass
from itertools import product

from ..cells import CellSpec, evaluate


@dataclass(frozen=True)
class Arc:
    pin: str          # related (input) pin
    out: str
    positive: bool    # positive_unate (output follows the input)
    side: tuple       # ((other input, 0/1), ...) that sensitises the arc
    conditional: bool = False   # one sense of a non-unate input: holds only under `side`

    @property
    def when(self) -> str:
        """The side state as a Liberty boolean expression, e.g. "!B" or "A0&!A1"."""
        return "&".join(p if v else f"!{p}" for p, v in self.side)

    @property
    def sdf_cond(self) -> str:
        """The side state as an SDF/Verilog condition, e.g. "B == 1'b0"."""
        return " && ".join(f"{p} == 1'b{v}" for p, v in self.side)


def _sensitising(spec: CellSpec, fn: str, pin: str, others: list) -> list:
    """[(side state dict of the other free inputs, positive)] for every side state under
    which pin moves the output (complement pins follow their pair; a three-state cell's
    side states keep it driving)."""
    found = []
    for vals in product((0, 1), repeat=len(others)):
        env = dict(zip(others, vals))
        full = [spec.assign({**env, pin: b}) for b in (0, 1)]
        if spec.three_state and any(evaluate(spec.three_state, f) for f in full):
            continue
        lo, hi = evaluate(fn, full[0]), evaluate(fn, full[1])
        if lo != hi:
            found.append((env, hi > lo))
    return found


def _blocked(spec: CellSpec, fn: str, pin: str, env: dict) -> int:
    """How many single side-input changes from env stop pin moving the output."""
    n = 0
    for p in env:
        e = {**env, p: 1 - env[p]}
        n += evaluate(fn, spec.assign({**e, pin: 0})) == evaluate(fn, spec.assign({**e, pin: 1}))
    return n


def arcs(spec: CellSpec) -> list:
    """One arc per (output, input that can move it) and sense. Configuration inputs
    (static) and complement pins have none; the side inputs of a three-state cell keep it
    driving."""
    found = []
    free = spec.free_inputs
    for out, fn in spec.outputs:
        for pin in free:
            if pin in spec.static:
                continue
            others = [p for p in free if p != pin]
            sens = _sensitising(spec, fn, pin, others)
            senses = sorted({pos for _, pos in sens}, reverse=True)   # positive first
            for pos in senses:
                cands = [env for env, p in sens if p == pos]
                env = max(cands, key=lambda e: _blocked(spec, fn, pin, e))   # first of the most blocked
                side = {k: v for k, v in spec.assign({**env, pin: 0}).items() if k != pin}
                found.append(Arc(pin, out, pos, tuple((p, side[p]) for p in spec.inputs if p != pin),
                                 conditional=len(senses) > 1))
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
