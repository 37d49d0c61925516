"""LEF writer: our SITE and one MACRO per cell, from the drawn cells.

Pins: every Metal1 shape of the pin's net (the GDS pin layer 8/2 holds the same
shapes), with the gate and diffusion area the net reaches (views/antenna.py);
internal Metal1 as OBS. check_pins() compares the LEF with the GDS.
"""
import re
from pathlib import Path

import gdstk

from .. import layers as L
from .. import template as T
from ..cells import REGISTRY
from . import access, antenna

SITE_NAME = "lf_core"
CLASS = {"logic": "CORE", "seq": "CORE", "latch": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER",
         "antenna": "CORE ANTENNACELL"}
TIE_CLASS = {"1": "CORE TIEHIGH", "0": "CORE TIELOW"}


def um(nm: int) -> str:
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") if nm % 1000 else str(nm // 1000)


def _rect(r) -> str:
    return f"RECT {um(r.x0)} {um(r.y0)} {um(r.x1)} {um(r.y1)} ;"


def macro(name: str) -> str:
    spec = REGISTRY[name]
    c = spec.make()
    cls = TIE_CLASS[spec.outputs[0][1]] if spec.kind == "tie" else CLASS[spec.kind]
    out = [f"MACRO {name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {um(c.width)} BY {um(T.HEIGHT)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    pin_nets = [o for o, _ in spec.outputs] + list(spec.inputs)
    ant = antenna.areas(c)
    directions = {**{o: "OUTPUT" for o, _ in spec.outputs}, **{i: "INPUT" for i in spec.inputs}}
    for net in pin_nets + ["VDD", "VSS"]:
        shapes = c.on(L.METAL1_PIN, net)
        out += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INOUT')} ;"]
        if net in ("VDD", "VSS"):
            out += [f"    USE {'POWER' if net == 'VDD' else 'GROUND'} ;", "    SHAPE ABUTMENT ;"]
        else:
            out.append("    USE SIGNAL ;")
            a = ant.get(net, {"gate": 0.0, "diff": 0.0})
            if a["gate"] > 0:
                out.append(f"    ANTENNAGATEAREA {a['gate']:.4f} LAYER Metal1 ;")
            if a["diff"] > 0:
                out.append(f"    ANTENNADIFFAREA {a['diff']:.4f} LAYER Metal1 ;")
        out += ["    PORT", "      LAYER Metal1 ;"] + [f"        {_rect(r)}" for r in shapes]
        out += ["    END", f"  END {net}"]
    obs = [r for l, r, n in c.shapes if l == L.METAL1 and n not in pin_nets + ["VDD", "VSS"]]
    if obs:
        out += ["  OBS", "    LAYER Metal1 ;"] + [f"      {_rect(r)}" for r in obs] + ["  END"]
    out.append(f"END {name}")
    return "\n".join(out)


def write(out: Path) -> Path:
    text = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            "# Routing grid (template.ROUTING_TRACKS; the ORFS platform's make_tracks.tcl holds the same",
            "# commands): Metal1 runs on the y tracks, Metal2 on the x tracks, in um from the cell origin.",
            *(f"#   {line}" for line in access.make_tracks_lines()),
            "# A Via1 access point of a signal pin is a Metal2 x track over a Metal1 y track where a Via1",
            "# and its Metal1 enclosure (V1.a, V1.c/V1.c1) lie inside the pin's Metal1 and its Metal2 landing",
            f"# is clear of other Metal2: at least {access.MIN_POINTS} per pin where the cell's width allows",
            "# (tests/test_access.py; the pins below it are rows of reports/unmet.md).", "",
            f"SITE {SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {um(T.SITE)} BY {um(T.HEIGHT)} ;", f"END {SITE_NAME}", ""]
    for name in REGISTRY:
        text += [macro(name), ""]
    text.append("END LIBRARY")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return out


def read_pins(lef_text: str) -> dict:
    """{macro: {pin: set of (x0, y0, x1, y1) in nm}} from a LEF's PIN ports."""
    pins = {}
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", lef_text, re.M | re.S):
        cell = pins.setdefault(m.group(1), {})
        for p in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1", m.group(2), re.M | re.S):
            cell[p.group(1)] = {tuple(round(float(v) * 1000) for v in r.groups())
                                for r in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", p.group(2))}
    return pins


def _layer_rects(body: str) -> dict:
    """{layer: [(x0, y0, x1, y1) nm]} from a PORT or OBS body (each RECT under the LAYER before it)."""
    out, layer = {}, None
    for m in re.finditer(r"LAYER (\S+)\s*;|RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body):
        if m.group(1):
            layer = m.group(1)
        else:
            out.setdefault(layer, []).append(tuple(round(float(v) * 1000) for v in m.groups()[1:]))
    return out


def read_macros(lef_text: str) -> dict:
    """{macro: {"size": (w, h) nm, "pins": {pin: {"use": USE, "layers": {layer: rects}}},
    "obs": {layer: rects}}} from a LEF's MACROs (rectangles in nm)."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", lef_text, re.M | re.S):
        body = m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        pins = {}
        for p in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1", body, re.M | re.S):
            use = re.search(r"USE (\S+)\s*;", p.group(2))
            pins[p.group(1)] = {"use": use.group(1) if use else "SIGNAL", "layers": _layer_rects(p.group(2))}
        obs = re.search(r"^\s*OBS\b(.*?)^\s*END\s*$", body, re.M | re.S)
        out[m.group(1)] = {"size": tuple(round(float(v) * 1000) for v in size.groups()), "pins": pins,
                           "obs": _layer_rects(obs.group(1)) if obs else {}}
    return out


def gds_pins(gds: Path, cell: str) -> tuple:
    """(set of 8/2 rectangles in nm, {label: (x, y)}) from a cell's GDS."""
    lib = gdstk.read_gds(str(gds))
    (top,) = [c for c in lib.cells if c.name == cell]
    rects = set()
    for p in top.polygons:
        if (p.layer, p.datatype) == (L.METAL1_PIN.layer, L.METAL1_PIN.datatype):
            (x0, y0), (x1, y1) = p.bounding_box()
            rects.add(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    labels = {lb.text: tuple(round(v * 1000) for v in lb.origin) for lb in top.labels
              if (lb.layer, lb.texttype) == (L.METAL1_TEXT.layer, L.METAL1_TEXT.datatype)}
    return rects, labels


def check_pins(lef_text: str, gds_dir: Path) -> list:
    """Problems (one line each) where a LEF pin differs from the GDS pin shapes."""
    bad = []
    for cell, pins in read_pins(lef_text).items():
        rects, labels = gds_pins(gds_dir / f"{cell}.gds", cell)
        lef_all = set().union(*pins.values()) if pins else set()
        for r in sorted(lef_all - rects):
            bad.append(f"{cell}: LEF pin rectangle {r} nm is not a GDS pin shape")
        for r in sorted(rects - lef_all):
            bad.append(f"{cell}: GDS pin shape {r} nm is missing from the LEF")
        for name, shapes in pins.items():
            x, y = labels.get(name, (None, None))
            if x is None or not any(a <= x <= c and b <= y <= d for a, b, c, d in shapes):
                bad.append(f"{cell}: label {name} is not on its LEF pin")
    return bad
