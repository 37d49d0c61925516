"""Lab 3's checks on a flip-flop beyond lab 1's (issue 12), each returning a report row
(name, ok, message):

- widened_feet: in the LVS-extracted layout, the clocked NMOS N5 (the one on Q) and N8
  (the one passing X into QB, whose other node a PMOS gated by Q pulls up) are each at
  least WIDEN x the width of N2 (the third); parallel fingers count as one device of
  their summed width (the kit's LVS combines them).
- static_current: the static-current bench (char/static.py) on the extracted netlist:
  every (CLK, D, Q) state under the lab's bound at each of its corners.

layout_checks() and bench_checks() are the grader's hooks: [] for a lab without them.
"""
from pathlib import Path

from ..verify.devices import NMOS, PMOS, devices

WIDEN = 1.5


def _ends(d) -> set:
    return {d.drain, d.source}


def widened_feet(extracted: str, clock: str = "CLK", q: str = "Q") -> tuple:
    name = f"N5 and N8 at least {WIDEN}x N2 (layout)"
    devs = devices(extracted)
    feet = [d for d in devs if d.kind == NMOS and d.gate == clock]
    n5 = [d for d in feet if q in _ends(d)]
    rest = [d for d in feet if q not in _ends(d)]
    if len(feet) != 3 or len(n5) != 1 or len(rest) != 2:
        return name, False, f"{len(feet)} NMOS on {clock}, {len(n5)} of them on {q}: expected 3, one on {q}"
    pulled_by_q = {n for d in devs if d.kind == PMOS and d.gate == q for n in _ends(d)}
    n8 = [d for d in rest if (_ends(d) - _ends([r for r in rest if r is not d][0])) & pulled_by_q]
    if len(n8) != 1:
        return name, False, "cannot tell N8 (X into QB, QB restored by a PMOS gated by Q) from N2"
    n2 = [d for d in rest if d is not n8[0]][0]
    w2, w5, w8 = n2.w_nm, n5[0].w_nm, n8[0].w_nm
    ok = w5 >= WIDEN * w2 and w8 >= WIDEN * w2
    return name, ok, f"N2 {w2} nm, N5 {w5} nm ({w5 / w2:.2f}x), N8 {w8} nm ({w8 / w2:.2f}x)"


def static_current(cell: str, netlist: Path, corner: str, bound_na: float, work: Path) -> tuple:
    from ..char import static
    rows = static.flip_flop(cell, netlist, corner, work / f"static_{corner}")
    worst = static.worst(rows)
    when, (na, _, _) = max(worst.items(), key=lambda kv: kv[1][0])
    ok = na <= bound_na
    return (f"static current after extraction ({corner})", ok,
            f"worst state {when}: {na:.3g} nA (bound {bound_na:g} nA; every state reached by a capture "
            "sequence and held 1 us and 100 us)")


def layout_checks(lab, extracted: Path) -> list:
    return [widened_feet(extracted.read_text())] if lab.widened_feet else []


def bench_checks(lab, netlist: Path, work: Path) -> list:
    return [static_current(lab.cell, netlist, c, b, work) for c, b in lab.static_bound_na]


def checks(g) -> list:
    """Lab 3's own checks on the grader's context (grade/labs.py Lab.checks): the widened
    clocked feet in the LVS-extracted layout, the static current on the extraction."""
    lab, rows = g.lab, []
    if lab.widened_feet:
        if g.lvs_netlist is None or not Path(g.lvs_netlist).exists():
            rows.append(("N5 and N8 at least 1.5x N2 (layout)", False, "not run: LVS extracted no netlist", "not run"))
        else:
            rows += layout_checks(lab, Path(g.lvs_netlist))
    for c, _ in lab.static_bound_na:
        if g.pex is None:
            rows.append((f"static current after extraction ({c})", False, "not run: no extraction of the cell",
                         "not run"))
    if g.pex is not None:
        rows += bench_checks(lab, g.pex.c_only.resolve(), g.work)
    return rows
