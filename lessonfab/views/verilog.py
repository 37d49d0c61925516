"""lib/lessonfab.v: every cell's hand-written model with a specify block whose
delays are (fast:typ:slow) triplets from characterisation.

Each delay is the characterised delay at the reference point (input slew
REF_SLEW, load REF_LOAD), rounded up to the picosecond: the extracted cell at that
point is never slower than its model at the same corner (a test re-simulates it)."""
import json
import math
import re
from pathlib import Path

from ..cells import REGISTRY
from ..char.sequential import clk_slews, constraint_slews
from ..char.tables import LOADS_PF, SLEWS_NS

REF = (1, 1)  # (slew index, load index)
REF_SLEW, REF_LOAD = SLEWS_NS[REF[0]], LOADS_PF[REF[1]]
ORDER = ("fast", "typ", "slow")


def ceil_ps(ns: float) -> str:
    return f"{math.ceil(ns * 1000 - 1e-6) / 1000:.3f}"


def model_delay(char: dict, arc_pin: str, out: str, edge: str, side=None) -> float:
    """The arc's delay at the reference point; side picks one sense of a non-unate input."""
    (a,) = [a for a in char["arcs"] if a["pin"] == arc_pin and a["out"] == out
            and (side is None or a["side"] == side)]
    return a[f"cell_{edge}"][REF[0]][REF[1]]


def condition(side) -> str:
    """A side state as a Verilog condition (the Liberty's sdf_cond)."""
    return " && ".join(f"{p} == 1'b{v}" for p, v in side)


def specify_seq(name: str, chars: dict, char_dir: Path) -> str:
    clk, d, q = REGISTRY[name].seq
    si = clk_slews(name).index(REF_SLEW)
    ci = constraint_slews(name).index(REF_SLEW)
    trip = {e: ":".join(ceil_ps(chars[c]["clock"][f"cell_{e}"][si][REF[1]]) for c in ORDER)
            for e in ("rise", "fall")}
    cons = {}
    for kind in ("setup", "hold"):
        worst = []
        for c in ORDER:
            vals = [json.loads((char_dir / c / f"{name}.{kind}_{e}.json").read_text())["table"][ci][ci]
                    for e in ("rise", "fall")]
            worst.append(ceil_ps(max(vals + [0.0])))   # a timing-check limit is not negative
        cons[kind] = ":".join(worst)
    return ("  specify\n    // (fast:typ:slow) ns; clock-to-Q at CLK slew "
            f"{REF_SLEW} ns, load {REF_LOAD} pF; setup/hold at D and CLK slew {REF_SLEW} ns\n"
            f"    (posedge {clk} => ({q} +: {d})) = ({trip['rise']}, {trip['fall']});\n"
            f"    $setup({d}, posedge {clk}, {cons['setup']});\n"
            f"    $hold(posedge {clk}, {d}, {cons['hold']});\n" + specify_clear(name, chars, char_dir) + "  endspecify\n")


def specify_clear(name: str, chars: dict, char_dir: Path) -> str:
    """The asynchronous clear: its arc to Q (falling only) and recovery/removal to CLK."""
    spec = REGISTRY[name]
    if not spec.clear:
        return ""
    clk, _, q = spec.seq
    rb = spec.clear
    cb = chars["typ"]["clear"]
    si, ci = cb["slews"].index(REF_SLEW), constraint_slews(name).index(REF_SLEW)
    fall = ":".join(ceil_ps(chars[c]["clear"]["cell_fall"][si][REF[1]]) for c in ORDER)
    cons = {k: ":".join(ceil_ps(max(json.loads((char_dir / c / f"{name}.{k}.json").read_text())["table"][ci][ci], 0.0))
                        for c in ORDER) for k in ("recovery", "removal")}
    return (f"    // clear: {rb} falling to {q} at {rb} slew {REF_SLEW} ns; recovery/removal at {REF_SLEW} ns\n"
            f"    (negedge {rb} => ({q} +: 1'b0)) = ({fall}, {fall});\n"
            f"    $recovery(posedge {rb}, posedge {clk}, {cons['recovery']});\n"
            f"    $removal(posedge {rb}, posedge {clk}, {cons['removal']});\n")


def specify_latch(name: str, chars: dict) -> str:
    """A write-enable latch: D -> Q/QN while open, WE opening -> Q/QN, setup and hold to
    WE closing, the least WE pulse; the tables' reference point as for every cell."""
    from ..char.latch import CONSTRAINT_SLEWS_NS, SLEWS_NS as LATCH_SLEWS
    en, d, q = REGISTRY[name].seq
    si, ci = LATCH_SLEWS.index(REF_SLEW), CONSTRAINT_SLEWS_NS.index(REF_SLEW)
    lines = []
    for out, _ in REGISTRY[name].outputs:
        pos = out == q
        for kind, path in (("d", f"({d} => {out})"), ("en", f"(posedge {en} => ({out} {'+' if pos else '-'}: {d}))")):
            r, f = (f"{kind}_rise", f"{kind}_fall") if pos else (f"{kind}_fall", f"{kind}_rise")
            trip = [":".join(ceil_ps(chars[c]["timing"]["outputs"][out][e][si][REF[1]]) for c in ORDER) for e in (r, f)]
            lines.append(f"    {path} = ({trip[0]}, {trip[1]});")
    cons = {}
    for kind in ("setup", "hold"):
        cons[kind] = ":".join(ceil_ps(max([chars[c]["constraints"][f"{kind}_{e}"][ci][ci] for e in ("rise", "fall")]
                                          + [0.0])) for c in ORDER)
    width = ":".join(ceil_ps(max(chars[c]["constraints"][f"pulse_{e}"][ci] for e in ("rise", "fall"))) for c in ORDER)
    return ("  specify\n    // (fast:typ:slow) ns at input slew "
            f"{REF_SLEW} ns, load {REF_LOAD} pF; setup/hold to WE closing, the least WE pulse\n" + "\n".join(lines)
            + f"\n    $setup({d}, negedge {en}, {cons['setup']});\n    $hold(negedge {en}, {d}, {cons['hold']});\n"
            f"    $width(posedge {en}, {width});\n  endspecify\n")


def specify(name: str, chars: dict) -> str:
    spec = REGISTRY[name]
    lines = []
    for out, _ in spec.outputs:
        for a in chars["typ"]["arcs"]:
            if a["out"] != out:
                continue
            cond = a.get("conditional", False)
            side = a["side"] if cond else None
            trip = {e: ":".join(ceil_ps(model_delay(chars[c], a["pin"], out, e, side)) for c in ORDER)
                    for e in ("rise", "fall")}
            # one sense of a non-unate input: a state-dependent path under its side state
            pre = f"if ({condition(a['side'])}) " if cond else ""
            lines.append(f"    {pre}({a['pin']} => {out}) = ({trip['rise']}, {trip['fall']});")
        if spec.three_state and "tristate" in chars["typ"]:
            lines.append(tristate_path(chars, out))
    if not lines:
        return ""
    return ("  specify\n    // (fast:typ:slow) ns at input slew "
            f"{REF_SLEW} ns, load {REF_LOAD} pF\n" + "\n".join(lines) + "\n  endspecify\n")


def tristate_path(chars: dict, out: str) -> str:
    """The enable pin's path with six delays (01, 10, 0z, z1, 1z, z0): enabling at the
    reference point, releasing at the reference slew; a release that starts before the
    pin reaches 50 % (negative, at slow edges) is modelled as 0."""
    def trip(get):
        return ":".join(ceil_ps(max(0.0, get(chars[c]["tristate"]))) for c in ORDER)
    on_r = trip(lambda t: t["enable"]["cell_rise"][REF[0]][REF[1]])
    on_f = trip(lambda t: t["enable"]["cell_fall"][REF[0]][REF[1]])
    off_r = trip(lambda t: t["disable"]["cell_rise"][REF[0]])
    off_f = trip(lambda t: t["disable"]["cell_fall"][REF[0]])
    pin = chars["typ"]["tristate"]["pin"]
    return f"    ({pin} => {out}) = ({on_r}, {on_f}, {off_r}, {on_r}, {off_f}, {on_f});"


def write(char_dir: Path, out: Path) -> Path:
    parts = ["// lesson-fabric cell models with timing; generated by lessonfab.views.verilog",
             "`timescale 1ns/1ps", ""]
    for name, spec in REGISTRY.items():
        text = spec.verilog.read_text()
        text = re.sub(r"^`timescale.*\n", "", text, flags=re.M)
        chars = {}
        for c in ORDER:
            f = char_dir / c / f"{name}.json"
            if f.exists():
                chars[c] = json.loads(f.read_text())
                if spec.kind == "latch":
                    chars[c]["constraints"] = {}
                    for kind in ("setup", "hold", "pulse"):
                        chars[c]["constraints"].update(json.loads((char_dir / c / f"{name}.{kind}.json").read_text()))
        if len(chars) == len(ORDER):
            block = (specify_seq(name, chars, char_dir) if spec.kind == "seq" else
                     specify_latch(name, chars) if spec.kind == "latch" else specify(name, chars))
            text = text.replace("endmodule", block + "endmodule")
        parts.append(text.strip() + "\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out
