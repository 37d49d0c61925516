"""Liberty writer: lib/lessonfab_<corner>.lib from the characterisation results."""
import json
from pathlib import Path

import jinja2

from .. import template as T
from ..cells import REGISTRY
from ..char.corners import CORNERS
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
            "footprint": name.rsplit("_", 1)[0] if "_x" in name else name,
            "leakage": 0, "leakage_states": [], "inputs": [], "outputs": []}
    if not char:
        return view
    leak = char.get("leakage", [])
    if leak:
        view["leakage"] = fmt(sum(l["power_pw"] for l in leak) / len(leak))
        view["leakage_states"] = [{"value": fmt(l["power_pw"]), "when": l["when"]}
                                  for l in leak if spec.inputs]
    for p in spec.inputs:
        c = char["pin_caps"][p]
        view["inputs"].append({"name": p, "cap": fmt((c["rise"] + c["fall"]) / 2),
                               "rise": fmt(c["rise"]), "fall": fmt(c["fall"])})
    for out, fn in spec.outputs:
        arcs = []
        for a in char["arcs"]:
            if a["out"] != out:
                continue
            arcs.append({"pin": a["pin"], "sense": "positive_unate" if a["positive"] else "negative_unate",
                         **{t: [row(r) for r in a[t]] for t in
                            ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                             "rise_power", "fall_power")}})
        view["outputs"].append({"name": out, "function": fn, "arcs": arcs})
    return view


def write(corner_name: str, char_dir: Path, out: Path) -> Path:
    corner = CORNERS[corner_name]
    cells = []
    for name, spec in REGISTRY.items():
        f = char_dir / corner_name / f"{name}.json"
        cells.append(cell_view(name, json.loads(f.read_text()) if f.exists() else None))
    text = ENV.get_template("liberty.lib.j2").render(
        corner=corner, cells=cells, slews=row(SLEWS_NS), loads=row(LOADS_PF),
        max_slew=fmt(max(SLEWS_NS)), max_load=fmt(max(LOADS_PF)))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def lib_path(root: Path, corner_name: str) -> Path:
    return root / "lib" / f"{CORNERS[corner_name].liberty_name}.lib"
