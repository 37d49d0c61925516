"""Liberty writer: lib/lessonfab_<corner>.lib from the characterisation results."""
import json
import re
from pathlib import Path

import jinja2

from .. import template as T
from ..cells import REGISTRY
from ..char import static
from ..char.corners import CORNERS
from ..char.sequential import CLK_SLEWS_NS, CONSTRAINT_SLEWS_NS, clk_slews, constraint_slews, load_axis
from ..char.tables import LOADS_PF, SLEWS_NS

ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                         undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)


def fmt(x: float) -> str:
    return f"{x:.6g}"


def row(values) -> str:
    return ", ".join(fmt(v) for v in values)


def cell_view(name: str, char: dict | None) -> dict:
    spec = REGISTRY[name]
    width = spec.make().width
    area = width * T.HEIGHT / 1e6
    view = {"name": name, "kind": spec.kind, "area": fmt(area),
            "footprint": name.rsplit("_", 1)[0] if "_x" in name else name, "seq": None,
            "leakage": 0, "leakage_states": [], "inputs": [], "outputs": [], "configured": spec.configured,
            "dont_use_why": None}
    if not char:
        return view
    if spec.kind == "seq":
        return seq_view(view, spec, char)
    if spec.kind == "latch":
        return latch_view(view, spec, char)
    leak = char.get("leakage", [])
    if leak:
        view["leakage"] = fmt(sum(l["power_pw"] for l in leak) / len(leak))
        view["leakage_states"] = [{"value": fmt(l["power_pw"]), "when": l["when"]}
                                  for l in leak if spec.inputs]
    comp = dict(spec.complements)
    for p in spec.inputs:
        c = char["pin_caps"][p]
        note = (f"configuration input, the complement of {comp[p]} (static: no timing arcs)" if p in comp else
                "configuration input (static: no timing arcs)" if p in spec.static else None)
        view["inputs"].append({"name": p, "cap": fmt((c["rise"] + c["fall"]) / 2), "max_transition": None,
                               "rise": fmt(c["rise"]), "fall": fmt(c["fall"]), "clock": False, "constraints": [],
                               "note": note})
    for out, fn in spec.outputs:
        arcs = []
        for pin in spec.inputs:
            mine = [a for a in char["arcs"] if a["out"] == out and a["pin"] == pin]
            for a in mine:
                arcs.append(_arc(a, a.get("conditional", False)))
            if len(mine) > 1:   # a non-unate input: the worse of its senses, unconditional, after them
                worst = {t: [[max(v) for v in zip(*rows)] for rows in zip(*(m[t] for m in mine))]
                         for t in DELAY_TABLES}
                arcs.append({**_arc({**mine[0], **worst}, False), "sense": "non_unate", "power": []})
        o = {"name": out, "function": fn, "arcs": arcs, "three_state": None}
        if spec.three_state and char.get("tristate"):
            o["three_state"] = spec.three_state
            arcs += tristate_arcs(char["tristate"])
        view["outputs"].append(o)
    return view


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def tristate_arcs(t: dict) -> list:
    """three_state_enable (5 x 5, as a data arc) and three_state_disable (one value per
    enable slew: the output is released, the load decides the rest)."""
    on = t["enable_level"]
    en = {"pin": t["pin"], "sense": "positive_unate" if on else "negative_unate", "type": "three_state_enable",
          "delay_template": "DELAY_5x5", "power_template": None,
          "tables": [(k, [row(r) for r in t["enable"][k]]) for k in DELAY_TABLES], "power": []}
    dis = {"pin": t["pin"], "sense": "negative_unate" if on else "positive_unate", "type": "three_state_disable",
           "delay_template": "DISABLE_5", "power_template": None,
           "tables": [(k, [row(t["disable"][k])]) for k in ("cell_rise", "cell_fall")], "power": []}
    return [en, dis]


def _arc(a: dict, conditional: bool) -> dict:
    """A combinational timing group (and its internal power); a conditional one (one sense
    of a non-unate input) states its side state as `when` and `sdf_cond`."""
    side = [tuple(s) for s in a["side"]]
    return {"pin": a["pin"], "sense": "positive_unate" if a["positive"] else "negative_unate",
            "type": "combinational", "delay_template": "DELAY_5x5", "power_template": "POWER_5x5",
            "when": "&".join(p if v else f"!{p}" for p, v in side) if conditional else None,
            "sdf_cond": " && ".join(f"{p} == 1'b{v}" for p, v in side) if conditional else None,
            "tables": [(t, [row(r) for r in a[t]]) for t in DELAY_TABLES],
            "power": [(t, [row(r) for r in a[t]]) for t in ("rise_power", "fall_power")]}


def seq_view(view: dict, spec, char: dict) -> dict:
    """An edge-triggered flip-flop: ff group, CLK with idle internal power, D with
    setup/hold tables, Q with rising_edge tables (IQ)."""
    clk, d, q = spec.seq
    cb = char["clock"]
    view["seq"] = {"clock": clk, "data": d, "clear": f"!{spec.clear}" if spec.clear else None}
    # per state: the static-current bench's power after its longest hold, worst variant
    view["leakage"] = fmt(sum(l["power_pw"] for l in char["static"]) / len(char["static"]))
    view["leakage_states"] = [{"value": fmt(l["power_pw"]), "when": l["when"].replace(" ", "")}
                              for l in char["static"]]
    view["dont_use_why"] = char.get("dont_use_why")
    caps = cb["pin_caps"]
    slews, loads, cons = clk_slews(spec.name), load_axis(spec.name), constraint_slews(spec.name)
    # a cell characterised over less than the library's axes states its own in each table
    own = (slews, loads) != (CLK_SLEWS_NS, LOADS_PF)
    for p in (clk, d):
        c = caps[p]
        pin = {"name": p, "cap": fmt((c["rise"] + c["fall"]) / 2), "rise": fmt(c["rise"]), "fall": fmt(c["fall"]),
               "clock": p == clk, "constraints": [], "max_transition": fmt(max(slews))}
        if p == clk:
            pin.update(idle_rise=fmt(cb["clk_power_idle"]["rise"]), idle_fall=fmt(cb["clk_power_idle"]["fall"]))
            # the widest CLK edge it captures with, and its least high and low pulse (char/pulse.py)
            pin["max_transition"] = fmt(char["pulse"]["max_clk_slew"]["bound"])
            mp = char["pulse"]["min_pulse"]
            pin["mpw"] = {"index": row(mp["slews"]), "tables": [("rise_constraint", row(mp["high"])),
                                                                 ("fall_constraint", row(mp["low"]))]}
        else:
            for kind in ("setup", "hold"):
                pin["constraints"].append({"type": f"{kind}_rising",
                                           "index": row(cons) if cons != CONSTRAINT_SLEWS_NS else None,
                                           "rise_constraint": [row(r) for r in char[f"{kind}_rise"]],
                                           "fall_constraint": [row(r) for r in char[f"{kind}_fall"]]})
        view["inputs"].append(pin)
    extra = char["pulse"].get("extra_row")   # the clock bench's row at the widest CLK edge, beyond slews
    tabs = {t: cb[t] + (extra[t] if extra else []) for t in DELAY_TABLES + ("rise_power", "fall_power")}
    if extra:
        slews, own = tuple(slews) + tuple(extra["slews"]), True
    arc = {"pin": clk, "sense": "non_unate", "type": "rising_edge", "delay_template": "CLK_DELAY_4x5",
           "power_template": "CLK_POWER_4x5", "index_1": row(slews) if own else None,
           "index_2": row(loads) if own else None,
           "tables": [(t, [row(r) for r in tabs[t]]) for t in DELAY_TABLES],
           "power": [(t, [row(r) for r in tabs[t]]) for t in ("rise_power", "fall_power")]}
    view["outputs"].append({"name": q, "function": "IQ", "arcs": [arc], "max_load": fmt(max(loads))})
    if spec.clear:
        clear_view(view, spec, char, cons)
    return view


def clear_view(view: dict, spec, char: dict, cons) -> None:
    """The asynchronous clear: its pin with recovery/removal to CLK (rise_constraint:
    RESET_B rising), and the clear arc on Q (RESET_B falling -> Q falling)."""
    cb = char["clear"]
    c = cb["pin_cap"]
    idx = row(cons) if cons != CONSTRAINT_SLEWS_NS else None
    view["inputs"].append({
        "name": spec.clear, "cap": fmt((c["rise"] + c["fall"]) / 2), "rise": fmt(c["rise"]), "fall": fmt(c["fall"]),
        "clock": False, "max_transition": fmt(max(cb["slews"])),
        "mpw": {"index": row(char["pulse"]["min_pulse"]["clear_slews"]),
                "tables": [("fall_constraint", row(char["pulse"]["min_pulse"]["clear"]))]},   # the clear pulse (low)
        "constraints": [{"type": f"{kind}_rising", "index": idx, "rise_constraint": [row(r) for r in char[kind]]}
                        for kind in ("recovery", "removal")]})
    own = (tuple(cb["slews"]), tuple(cb["loads"])) != (CLK_SLEWS_NS, LOADS_PF)
    view["outputs"][-1]["arcs"].append({
        "pin": spec.clear, "sense": "positive_unate", "type": "clear", "delay_template": "CLK_DELAY_4x5",
        "power_template": "CLK_POWER_4x5", "index_1": row(cb["slews"]) if own else None,
        "index_2": row(cb["loads"]) if own else None,
        "tables": [(t, [row(r) for r in cb[t]]) for t in ("cell_fall", "fall_transition")],
        "power": [("fall_power", [row(r) for r in cb["fall_power"]])]})


def latch_view(view: dict, spec, char: dict) -> dict:
    """A write-enable latch: latch group, D with setup/hold to the closing (falling) WE
    edge, WE with its least write pulse, Q and QN with D (combinational) and WE
    (rising_edge) arcs. Internal energy is stated once, on Q (the bench loads Q and
    leaves QN at 1 fF): a tool adds the internal power of every output that toggles,
    so the same energy on QN would count twice. Leakage per state from the static
    bench after 100 us (lessonfab/char/latch.py static())."""
    en, d, q = spec.seq
    tim, cons, st = char["timing"], char["constraints"], char["static"]
    view["seq"] = {"clock": en, "data": d}
    view["latch"] = {"enable": en, "data": d}
    view["leakage"] = fmt(sum(x["power_pw"] for x in st) / len(st))
    view["leakage_states"] = [{"value": fmt(x["power_pw"]), "when": x["when"]} for x in st]
    caps = tim["pin_caps"]
    own_cons = tuple(cons["slews"]) != CONSTRAINT_SLEWS_NS
    for p in (d, en):
        c = caps[p]
        pin = {"name": p, "cap": fmt((c["rise"] + c["fall"]) / 2), "rise": fmt(c["rise"]), "fall": fmt(c["fall"]),
               "clock": p == en, "constraints": [], "max_transition": fmt(max(tim["slews"]))}
        if p == en:
            pin.update(idle_rise=fmt(tim["en_idle_pj"]["open"]), idle_fall=fmt(tim["en_idle_pj"]["close"]))
            pin["mpw"] = {"index": row(cons["slews"]), "tables": [
                ("rise_constraint", row(max(a, b) for a, b in zip(cons["pulse_rise"], cons["pulse_fall"])))]}
        else:
            for kind in ("setup", "hold"):
                pin["constraints"].append({"type": f"{kind}_falling", "index": row(cons["slews"]) if own_cons else None,
                                           "rise_constraint": [row(r) for r in cons[f"{kind}_rise"]],
                                           "fall_constraint": [row(r) for r in cons[f"{kind}_fall"]]})
        view["inputs"].append(pin)
    own = (tuple(tim["slews"]), tuple(tim["loads"])) != (CLK_SLEWS_NS, LOADS_PF)
    for out, fn in spec.outputs:
        t = tim["outputs"][out]
        pos = out == q
        arcs = []
        for rel, kind in ((d, "d"), (en, "en")):
            arc = {"pin": rel, "sense": ("positive_unate" if pos else "negative_unate") if kind == "d" else "non_unate",
                   "type": "combinational" if kind == "d" else "rising_edge",
                   "delay_template": "CLK_DELAY_4x5", "power_template": "CLK_POWER_4x5",
                   "index_1": row(tim["slews"]) if own else None, "index_2": row(tim["loads"]) if own else None}
            # the bench's edges: D rise and enable write of 1 make Q rise (QN fall)
            r, f = (f"{kind}_rise", f"{kind}_fall") if pos else (f"{kind}_fall", f"{kind}_rise")
            tables = {"cell_rise": t[r], "cell_fall": t[f], "rise_transition": t[r + "_tr"],
                      "fall_transition": t[f + "_tr"]}
            arc["tables"] = [(k, [row(x) for x in tables[k]]) for k in DELAY_TABLES]
            arc["power"] = [("rise_power", [row(x) for x in t[f"e_{kind}_rise"]]),
                            ("fall_power", [row(x) for x in t[f"e_{kind}_fall"]])] if pos else []
            arcs.append(arc)
        view["outputs"].append({"name": out, "function": fn, "arcs": arcs, "max_load": fmt(max(tim["loads"]))})
    return view


def write(corner_name: str, char_dir: Path, out: Path) -> Path:
    corner = CORNERS[corner_name]
    cells = []
    for name, spec in REGISTRY.items():
        f = char_dir / corner_name / f"{name}.json"
        char = json.loads(f.read_text()) if f.exists() else None
        if char and spec.kind == "latch":   # latches: setup, hold and pulse in their own files
            char["constraints"] = {}
            for kind in ("setup", "hold", "pulse"):
                char["constraints"].update(json.loads((char_dir / corner_name / f"{name}.{kind}.json").read_text()))
        if char and spec.kind == "seq":   # flip-flops: setup/hold tables in their own files
            char["static"] = static.liberty_states(static.load(char_dir.parent, name, corner_name))
            char["dont_use_why"] = dont_use_why(name, char_dir.parent)
            char["pulse"] = json.loads((char_dir / corner_name / f"{name}.pulse.json").read_text())
            for kind in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    t = char_dir / corner_name / f"{name}.{kind}_{edge}.json"
                    char[f"{kind}_{edge}"] = json.loads(t.read_text())["table"]
            if spec.clear:   # recovery/removal tables, and the clear states' leakage beside the others
                from ..char.clear import with_clear
                for kind in ("recovery", "removal"):
                    char[kind] = json.loads((char_dir / corner_name / f"{name}.{kind}.json").read_text())["table"]
                char["static"] = with_clear(char["static"], char["clear_leakage"], spec.clear)
        cells.append(cell_view(name, char))
    text = ENV.get_template("liberty.lib.j2").render(
        corner=corner, cells=cells, slews=row(SLEWS_NS), loads=row(LOADS_PF),
        clk_slews=row(CLK_SLEWS_NS), constraint_slews=row(CONSTRAINT_SLEWS_NS),
        max_slew=fmt(max(SLEWS_NS)), max_load=fmt(max(LOADS_PF)))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


STATIC_BOUND_NA = 10.0        # more in some state, or a state lost: dont_use (issue 12)
DONT_USE_CORNERS = ("typ", "slow")


def dont_use_why(name: str, build: Path) -> str | None:
    """Why a flip-flop must stay out of default synthesis, from what the main job measured:
    a state not kept (static-current bench, 100 us; or the clock stopped 1 ms at slow) or a
    state drawing more than STATIC_BOUND_NA; None for a static cell."""
    why = []
    for corner in DONT_USE_CORNERS:
        for st in static.liberty_states(static.load(build, name, corner)):
            if not st["kept"]:
                why.append(f"loses {st['when']} within 100 us at {corner}")
            elif st["current_na"] > STATIC_BOUND_NA:
                why.append(f"{st['current_na']:.3g} nA in {st['when']} at {corner}")
    ret = build / "lab3" / f"{name}_retention.json"   # lab 3's clock-stop bench (its cells only)
    from ..report.lab3 import CELLS as with_retention
    for case in (json.loads(ret.read_text())["cases"] if name in with_retention else []):
        if case["lost_after_s"] is not None:
            why.append(f"loses Q = {case['q']} with the clock stopped {'high' if case['clock'] else 'low'} "
                       f"(within {case['lost_after_s'] * 1e6:g} us at slow)")
    return "; ".join(why) or None


def marked_dont_use(text: str, name: str) -> bool:
    """Does the Liberty text mark cell name dont_use?"""
    m = re.search(rf"\n  cell \({re.escape(name)}\) \{{(.*?)\n  \}}", text, re.S)
    if not m:
        raise ValueError(f"no cell {name} in the Liberty")
    return re.search(r"^\s*dont_use : true;", m.group(1), re.M) is not None


def lib_path(root: Path, corner_name: str) -> Path:
    return root / "lib" / f"{CORNERS[corner_name].liberty_name}.lib"
