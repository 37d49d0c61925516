"""Verdicts in words a student can act on: a DRC marker names its rule, the rule's
value, the measured value, the place in the student's own cell (um) and the likely
fix; a function failure names the input edge and the corner."""
import json
import re
from math import hypot

from ..cells import REGISTRY
from ..char.corners import CORNERS
from ..rules import RULES
from ..verify.tools import deck_json

_DECK = None


def deck_rules() -> dict:
    global _DECK
    if _DECK is None:
        _DECK = json.loads(deck_json().read_text())["drc_rules"]
    return _DECK


def um(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".")


FIX = {
    "width": "make the {a} shape wider",
    "space": "move the {a} and {b} shapes apart",
    "enclosure": "let {a} enclose {b} by more (grow {a} or move {b} inwards)",
    "extension": "extend {a} further past {b}",
    "area": "make the {a} shape larger",
    "max-distance": "place a tap closer (taps at most the tap pitch apart)",
}


def rule_words(name: str) -> tuple:
    """(what the rule asks, its value in um or None, the likely fix)."""
    row = next((r for r in RULES.values() if r.name == name), None)
    value = deck_rules().get(name.replace(".", "_"))
    if row is None:
        return (f"rule {name}", value, f"see rule {name} in the kit's layout rules (SG13G2_os_layout_rules.pdf)")
    a, b = (row.layers + row.layers)[:2]
    unit = " um2" if row.kind == "area" else " um"
    what = {"width": f"{a} width", "space": f"{a} to {b} space" if a != b else f"{a} space",
            "enclosure": f"{a} enclosure of {b}", "extension": f"{a} extension past {b}",
            "area": f"{a} area", "max-distance": f"distance from {a} to its tie"}[row.kind]
    return what, (value, unit), FIX[row.kind].format(a=a, b=b)


def _points(text: str) -> list:
    return [(float(x), float(y)) for x, y in re.findall(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)", text)]


def _seg_dist(p, q) -> float:
    """Least distance between two segments p = (a, b), q = (c, d) (axis-parallel or not)."""
    def pt_seg(x, a, b):
        dx, dy = b[0] - a[0], b[1] - a[1]
        L = dx * dx + dy * dy
        t = 0 if L == 0 else max(0.0, min(1.0, ((x[0] - a[0]) * dx + (x[1] - a[1]) * dy) / L))
        return hypot(x[0] - a[0] - t * dx, x[1] - a[1] - t * dy)
    return min(pt_seg(p[0], *q), pt_seg(p[1], *q), pt_seg(q[0], *p), pt_seg(q[1], *p))


def measured(text: str):
    """The distance an edge-pair marker measures, in um (None for other markers)."""
    if not text.startswith("edge-pair"):
        return None
    pts = _points(text)
    if len(pts) < 4:
        return None
    return _seg_dist(pts[:2], pts[2:4])


def where(text: str, placed: list, cell: str = ""):
    """(cell, local x, local y, block) in um for the first point of a marker. A marker
    reported in a placed cell is in that cell's coordinates (its block: the first that
    holds the cell); one in the top cell is placed by its coordinates, the student's
    cell preferred when the marker touches it."""
    pts = _points(text)
    if not pts:
        return None
    inside = [p for p in placed if p.name == cell]
    if inside:
        return cell, pts[0][0], pts[0][1], inside[0].block
    hits = []
    for x, y in pts:
        for p in placed:
            loc = p.local(round(x * 1000), round(y * 1000))
            if loc is not None:
                hits.append((not p.student, p.name, loc[0] / 1000, loc[1] / 1000, p.block))
        if hits:
            break
    return min(hits)[1:] if hits else ("the layout", pts[0][0], pts[0][1], "")


def drc_message(result, placed: list, limit: int = 3) -> str:
    """One line: the count per rule, then the first distinct markers in words."""
    counts = ", ".join(f"{r} x{n}" for r, n in sorted(result.by_rule.items()))
    seen, lines = set(), []
    for rule, text, cell in result.markers:
        w = where(text, placed, cell)
        key = (rule, w[:3] if w else text)
        if key in seen:
            continue
        seen.add(key)
        what, value, fix = rule_words(rule)
        m = measured(text)
        got = f" is {um(m)} um" if m is not None else ""
        need = ""
        if isinstance(value, tuple) and value[0] is not None:
            need = f", rule {um(value[0])}{value[1]}"
        elif value is not None:
            need = f", rule {value}"
        place = f" at ({um(w[1])}, {um(w[2])}) um in {w[0]}" + (f" ({w[3]})" if w[3] else "") if w else ""
        lines.append(f"{rule}: {what}{place}{got}{need}; {fix}")
    more = f"; and {len(seen) - limit} more places" if len(seen) > limit else ""
    return f"{result.errors} violations ({counts}): " + "; ".join(lines[:limit]) + more


def corner_words(name: str) -> str:
    c = CORNERS[name]
    return f"{name} ({c.lib}, {c.vdd:.2f} V, {c.temp:g} C)"


def _level(v: str) -> str:
    return {"0": "0", "1": "1", "x": "neither 0 nor 1 (between 20 % and 80 % of VDD)"}.get(v, v)


def function_message(cell: str, corner: str, res) -> str:
    """The first input change after which the extracted cell and its Verilog model differ."""
    from ..char.functional import SEQ_DATA, SEQ_MARGIN, vectors
    spec = REGISTRY[cell]
    bad = [k for k, (a, b) in enumerate(zip(res.spice, res.verilog)) if a != b]
    if not bad:
        return f"at {corner_words(corner)}: {res.detail or 'the simulation did not give every sample'}"
    k = bad[0]
    if spec.kind == "seq":
        clk, d, q = spec.seq
        prev = SEQ_DATA[k - 1] if k else 0
        how = ("held" if SEQ_DATA[k] == prev else
               f"{'rising' if SEQ_DATA[k] else 'falling'} {SEQ_MARGIN * 1e9:g} ns before the edge" if k % 2 or not k
               else f"{'rising' if SEQ_DATA[k] else 'falling'} just after the previous edge")
        event = f"after rising {clk} edge {k + 1} with {d} = {SEQ_DATA[k]} ({how})"
        outs = [q]
    else:
        vecs = vectors(spec.inputs)
        changed = [p for p in spec.inputs if k and vecs[k][p] != vecs[k - 1][p]]
        now = ", ".join(f"{p} = {vecs[k][p]}" for p in spec.inputs)
        event = (f"when {changed[0]} {'rises' if vecs[k][changed[0]] else 'falls'} ({now})" if changed
                 else f"with {now} at the start")
        outs = [o for o, _ in spec.outputs]
    diffs = [f"{o} reads {_level(res.spice[k][o])} where the model gives {_level(res.verilog[k][o])}"
             for o in outs if res.spice[k].get(o) != res.verilog[k].get(o)]
    more = f" ({len(bad) - 1} more samples differ)" if len(bad) > 1 else ""
    return f"at {corner_words(corner)}, {event}: {'; '.join(diffs)}{more}"


def capture_message(lab, corner: str, errs: list) -> str:
    name, want, got = errs[0]
    phase, k = name[0], int(name[1:])
    when = "while CLK is high after" if phase == "h" else "while CLK is low after"
    volts = "no value" if got is None else f"{got:.2f} V"
    return (f"{len(errs)} wrong samples at {lab.capture_mhz:.0f} MHz, {corner_words(corner)}; first {when} "
            f"rising CLK edge {k + 1}: Q should be {want} but reads {volts}")
