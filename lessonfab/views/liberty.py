"""Liberty writer: lib/lessonfab_<corner>.lib from the characterisation results."""
import json
from pathlib import Path

import jinja2

from .. import template as T
from ..cells import REGISTRY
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
            "leakage": 0, "leakage_states": [], "inputs": [], "outputs": []}
    if not char:
        return view
    if spec.kind == "seq":
        return seq_view(view, spec, char)
    leak = char.get("leakage", [])
    if leak:
        view["leakage"] = fmt(sum(l["power_pw"] for l in leak) / len(leak))
        view["leakage_states"] = [{"value": fmt(l["power_pw"]), "when": l["when"]}
                                  for l in leak if spec.inputs]
    for p in spec.inputs:
        c = char["pin_caps"][p]
        view["inputs"].append({"name": p, "cap": fmt((c["rise"] + c["fall"]) / 2), "max_transition": None,
                               "rise": fmt(c["rise"]), "fall": fmt(c["fall"]), "clock": False, "constraints": []})
    for out, fn in spec.outputs:
        arcs = []
        for pin in spec.inputs:
            mine = [a for a in char["arcs"] if a["out"] == out and a["pin"] == pin]
            for a in mine:
                arcs.append(_arc(a, a.get("conditional", False)))
            if len(mine) > 1:   # a non-unate input: the worse of its senses, unconditional, after them
                worst = {t: [[max(v) for v in zip(*rows)] for rows in zip(*(m[t] for m in mine))]
                         for t in DELAY_TABLES}
                arcs.append({**_arc({**mine[0], **worst}, False), "sense": "non_unate", "power": False})
        view["outputs"].append({"name": out, "function": fn, "arcs": arcs})
    return view


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _arc(a: dict, conditional: bool) -> dict:
    """A combinational timing group (and its internal power); a conditional one (one sense
    of a non-unate input) states its side state as `when` and `sdf_cond`."""
    side = [tuple(s) for s in a["side"]]
    return {"pin": a["pin"], "sense": "positive_unate" if a["positive"] else "negative_unate",
            "type": "combinational", "delay_template": "DELAY_5x5", "power_template": "POWER_5x5",
            "when": "&".join(p if v else f"!{p}" for p, v in side) if conditional else None,
            "sdf_cond": " && ".join(f"{p} == 1'b{v}" for p, v in side) if conditional else None,
            "power": True,
            **{t: [row(r) for r in a[t]] for t in DELAY_TABLES + ("rise_power", "fall_power")}}


def seq_view(view: dict, spec, char: dict) -> dict:
    """An edge-triggered flip-flop: ff group, CLK with idle internal power, D with
    setup/hold tables, Q with rising_edge tables (IQ)."""
    clk, d, q = spec.seq
    cb = char["clock"]
    view["seq"] = {"clock": clk, "data": d}
    view["leakage"] = fmt(sum(l["power_pw"] for l in char["leakage"]) / len(char["leakage"]))
    view["leakage_states"] = [{"value": fmt(l["power_pw"]), "when": l["when"].replace(" ", "")}
                              for l in char["leakage"]]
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
        else:
            for kind in ("setup", "hold"):
                pin["constraints"].append({"type": f"{kind}_rising",
                                           "index": row(cons) if cons != CONSTRAINT_SLEWS_NS else None,
                                           "rise_constraint": [row(r) for r in char[f"{kind}_rise"]],
                                           "fall_constraint": [row(r) for r in char[f"{kind}_fall"]]})
        view["inputs"].append(pin)
    arc = {"pin": clk, "sense": "non_unate", "type": "rising_edge", "delay_template": "CLK_DELAY_4x5",
           "power_template": "CLK_POWER_4x5", "index_1": row(slews) if own else None,
           "index_2": row(loads) if own else None,
           **{t: [row(r) for r in cb[t]] for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                  "rise_power", "fall_power")}}
    view["outputs"].append({"name": q, "function": "IQ", "arcs": [arc], "max_load": fmt(max(loads))})
    return view


def write(corner_name: str, char_dir: Path, out: Path) -> Path:
    corner = CORNERS[corner_name]
    cells = []
    for name, spec in REGISTRY.items():
        f = char_dir / corner_name / f"{name}.json"
        char = json.loads(f.read_text()) if f.exists() else None
        if char and spec.kind == "seq":
            for kind in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    t = char_dir / corner_name / f"{name}.{kind}_{edge}.json"
                    char[f"{kind}_{edge}"] = json.loads(t.read_text())["table"]
        cells.append(cell_view(name, char))
    text = ENV.get_template("liberty.lib.j2").render(
        corner=corner, cells=cells, slews=row(SLEWS_NS), loads=row(LOADS_PF),
        clk_slews=row(CLK_SLEWS_NS), constraint_slews=row(CONSTRAINT_SLEWS_NS),
        max_slew=fmt(max(SLEWS_NS)), max_load=fmt(max(LOADS_PF)))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def lib_path(root: Path, corner_name: str) -> Path:
    return root / "lib" / f"{CORNERS[corner_name].liberty_name}.lib"
