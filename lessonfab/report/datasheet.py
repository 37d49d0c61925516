"""`make datasheet`: one Markdown page per cell (function, pins, area, the layout as
KLayout draws it with the kit's layer colours, and the key table values at typ, slow
and fast) plus an index, in reports/datasheet/. Read from the views the main job wrote
(build/lib) and its GDS (build/gds); the pictures go to build/datasheet/ (not committed).
"""
import subprocess
import sys
from pathlib import Path

from .. import template as T
from ..cells import REGISTRY
from ..char.corners import CORNERS
from ..verify.tools import klayout_tech, tool
from ..verify.viewcheck import lookup
from ..views import liberty
from ..views.libread import parse, table, templates
from ..views.verilog import REF_LOAD, REF_SLEW

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build"
OUT = ROOT / "reports" / "datasheet"
PICS = BUILD / "datasheet"
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def render(cells: list) -> None:
    """PNG of every cell, one KLayout run."""
    PICS.mkdir(parents=True, exist_ok=True)
    subprocess.run([tool("klayout"), "-zz", "-r", str(Path(__file__).with_name("render.py")),
                    "-rd", f"gds={BUILD / 'gds' / 'all_cells.gds'}", "-rd", f"lyp={klayout_tech() / 'sg13g2.lyp'}",
                    "-rd", f"out={PICS}", "-rd", f"cells={','.join(cells)}"], check=True, capture_output=True,
                   timeout=600)


def function(spec, cell) -> str:
    if spec.kind == "seq" and spec.seq:
        clk, d, q = spec.seq
        return f"{q} = {d} at the rising edge of {clk}"
    if spec.outputs:
        return "; ".join(f"{o} = {fn}" for o, fn in spec.outputs)
    return {"tap": "well and substrate ties (no logic)", "fill": "filler (no devices)",
            "antenna": f"antenna diode on {', '.join(spec.inputs)} (N+ to substrate, the kit's dantenna; no logic)"
            }.get(spec.kind, spec.kind)


def values(lib, tmpl, cell: str) -> list:
    """(what, value) rows of one cell at one corner: delays at the reference point,
    constraints at the reference slews, leakage."""
    c = lib.first("cell", cell)
    if c is None:
        return []
    rows = [("leakage (mean of states) pW", float(c.attrs.get("cell_leakage_power", 0)))]
    for p in c.all("pin"):
        for tm in p.all("timing"):
            rel, kind = tm.attrs.get("related_pin", "?"), tm.attrs.get("timing_type", "combinational")
            for tb in tm.groups:
                if tb.kind in DELAYS or tb.kind.endswith("_constraint"):
                    i1, i2, v = table(tb, tmpl)
                    if i2 is None:
                        x = v[0][0] if len(v) == 1 else lookup(i1, [0, 1], [[r, r] for r in v[0]], REF_SLEW, 0)
                    else:
                        x = lookup(i1, i2, v, REF_SLEW, REF_SLEW if tb.kind.endswith("_constraint") else REF_LOAD)
                    label = (f"{p.name} {kind} to {rel} {tb.kind}" if tb.kind.endswith("_constraint") else
                             f"{rel} -> {p.name} {kind} {tb.kind}") + (f" ({tm.attrs['when']})" if "when" in tm.attrs else "")
                    rows.append((label + " ns", x))
    return rows


def page(name: str, libs: dict) -> str:
    spec = REGISTRY[name]
    width = spec.make().width
    typ = libs["typ"][0].first("cell", name)
    lines = [f"# {name}", "", f"{function(spec, typ)}. Kind: {spec.kind}; lab {spec.lab}; kit peer: "
             f"{spec.kit_peer or '-'}.", "",
             f"Size: {width // T.SITE} sites, {width / 1000:.2f} x {T.HEIGHT / 1000:.2f} um = "
             f"{width * T.HEIGHT / 1e6:.2f} um^2. Schematic: `lessonfab/cells/cdl/{name}.cdl`; model: "
             f"`lessonfab/cells/verilog/{name}.v`.", "",
             f"![{name} layout](../../build/datasheet/{name}.png)", "",
             "(Layout picture: `make datasheet` draws it into build/datasheet/.)", ""]
    if typ is not None and typ.all("pin"):
        lines += ["| pin | direction | capacitance fF (typ) | function |", "|---|---|---|---|"]
        for p in typ.all("pin"):
            cap = p.attrs.get("capacitance")
            lines.append(f"| {p.name} | {p.attrs.get('direction', '')} | "
                         f"{float(cap) * 1000:.2f} | {p.attrs.get('function', '')} |" if cap else
                         f"| {p.name} | {p.attrs.get('direction', '')} | - | {p.attrs.get('function', '')} |")
        lines.append("")
    per = {c: dict(values(lib, tm, name)) for c, (lib, tm) in libs.items()}
    keys = list(per["typ"])
    if keys:
        lines += [f"Values at input slew {REF_SLEW} ns (20-80 %) and load {REF_LOAD} pF (constraints at "
                  f"{REF_SLEW} ns on both pins), read from lib/ by table interpolation:", "",
                  "| quantity | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
        for k in keys:
            lines.append(f"| {k} | " + " | ".join(f"{per[c].get(k, float('nan')):.4g}" for c in CORNERS) + " |")
        lines.append("")
    return "\n".join(lines)


def write(pictures: bool = True, out: Path = OUT) -> list:
    libs = {}
    for c in CORNERS:
        lib = parse(liberty.lib_path(BUILD, c).read_text())
        libs[c] = (lib, templates(lib))
    names = list(REGISTRY)
    if pictures:
        render(names)
    out.mkdir(parents=True, exist_ok=True)
    index = ["# lesson-fabric datasheet", "",
             "One page per cell, generated by `make datasheet` from the views in build/lib and the GDS in "
             "build/gds. Corners: " + ", ".join(f"{c} ({v.lib}, {v.vdd} V, {v.temp} C)" for c, v in CORNERS.items())
             + ".", "", "| cell | function | sites | area um^2 |", "|---|---|---|---|"]
    for n in names:
        (out / f"{n}.md").write_text(page(n, libs))
        w = REGISTRY[n].make().width
        index.append(f"| [{n}]({n}.md) | {function(REGISTRY[n], None)} | {w // T.SITE} | {w * T.HEIGHT / 1e6:.2f} |")
    (out / "README.md").write_text("\n".join(index) + "\n")
    return names


if __name__ == "__main__":
    print(f"wrote reports/datasheet/ ({len(write('--no-pictures' not in sys.argv))} cells)")
