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
from . import antenna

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
