"""Via1 access points of a pin on the routing grid.

An access point is a crossing of a Metal2 track (vertical, x) and a Metal1 track
(horizontal, y) where a Via1 (V1.a) with its Metal1 enclosure (V1.c on every side,
V1.c1 on two opposite sides, either way round) lies entirely inside the pin's Metal1
shapes, and where the via's Metal2 landing (V1.a plus Mn.c, at least Mn.a wide) keeps
Mn.b from any other Metal2 of the cell. The grader's pin check (grade/checks.py) asks
for one such point on a student's pin; tests/test_access.py counts them on every pin
of the library's LEF, on the tracks the ORFS platform makes (flow/platform.py).
"""
import re

import gdstk

from .. import template as T
from ..rules import rule

MIN_POINTS = 2   # issue 15: every signal pin, where the cell's width allows


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def make_tracks_lines(tracks: dict = T.ROUTING_TRACKS) -> list:
    """OpenROAD make_tracks commands for our layers (flow/platform.py writes them into the
    platform's make_tracks.tcl; views/lef.py states them in the LEF's header)."""
    return [f"make_tracks {layer} -x_offset {_um(xo)} -x_pitch {_um(xp)} -y_offset {_um(yo)} -y_pitch {_um(yp)}"
            for layer, (xo, xp, yo, yp) in tracks.items()]


def parse_make_tracks(text: str) -> dict:
    """{layer: (x_offset, x_pitch, y_offset, y_pitch) nm} from make_tracks commands in text
    (a make_tracks.tcl, or a LEF's comment lines stating them)."""
    out = {}
    for m in re.finditer(r"make_tracks (\S+) -x_offset ([\d.]+) -x_pitch ([\d.]+) "
                         r"-y_offset ([\d.]+) -y_pitch ([\d.]+)", text):
        out[m.group(1)] = tuple(round(float(v) * 1000) for v in m.groups()[1:])
    return out


def via1_landings():
    """The two Metal1 rectangles (w, h in nm) a Via1 needs around it: V1.c on every side and V1.c1 on two
    opposite sides, either way round."""
    v = rule("V1_a")
    a, b = v + 2 * rule("V1_c"), v + 2 * rule("V1_c1")
    return ((a, b), (b, a))


def m2_landing() -> int:
    """Side (nm) of the Metal2 square a Via1 needs: Mn.c around V1.a, at least Mn.a."""
    return max(rule("V1_a") + 2 * rule("Mn_c"), rule("Mn_a"))


def _box(cx, cy, w, h):
    return gdstk.rectangle(((cx - w / 2) / 1000, (cy - h / 2) / 1000), ((cx + w / 2) / 1000, (cy + h / 2) / 1000))


def _inside(rect, region) -> bool:
    return not gdstk.boolean(rect, region, "not", precision=1e-4)


def grid_xs(x_offset: int, x_pitch: int, x_hi: int):
    """Vertical (Metal2) track positions from x_offset up to x_hi, nm."""
    return range(x_offset, x_hi + 1, x_pitch)


def grid_ys(y_offset: int, y_pitch: int, y_hi: int):
    """Horizontal (Metal1) track positions from y_offset up to y_hi, nm."""
    return range(y_offset, y_hi + 1, y_pitch)


def points(metal, xs, ys, m2_other=()):
    """Every (x, y) of the grid xs x ys (nm) where a Via1 and its Metal1 enclosure lie inside the
    polygons `metal` (um, gdstk), and its Metal2 landing keeps Mn.b from the polygons `m2_other`.
    A generator, in order of y then x."""
    if not metal:
        return
    bbs = [p.bounding_box() for p in metal]
    x0, y0 = min(b[0][0] for b in bbs) * 1000, min(b[0][1] for b in bbs) * 1000
    x1, y1 = max(b[1][0] for b in bbs) * 1000, max(b[1][1] for b in bbs) * 1000
    m2 = m2_landing() + 2 * rule("Mn_b")     # the landing grown by Mn.b must not touch other Metal2
    for y in ys:
        if not y0 <= y <= y1:
            continue
        for x in xs:
            if not x0 <= x <= x1:
                continue
            if not any(_inside([_box(x, y, w, h)], metal) for w, h in via1_landings()):
                continue
            if m2_other and gdstk.boolean([_box(x, y, m2, m2)], m2_other, "and", precision=1e-4):
                continue
            yield x, y


def rects(rs):
    """(x0, y0, x1, y1) nm -> gdstk polygons (um)."""
    return [gdstk.rectangle((a / 1000, b / 1000), (c / 1000, d / 1000)) for a, b, c, d in rs]


def count_lef(macros: dict, tracks: dict) -> dict:
    """{cell: {pin: [(x, y), ...]}} for every signal pin of macros (views/lef.read_macros), on the
    Metal2 x tracks and the Metal1 y tracks of `tracks` ({layer: (x_off, x_pitch, y_off, y_pitch)} nm)."""
    x_off, x_pitch = tracks["Metal2"][:2]
    y_off, y_pitch = tracks["Metal1"][2:]
    out = {}
    for cell, m in macros.items():
        w, h = m["size"]
        xs, ys = grid_xs(x_off, x_pitch, w), grid_ys(y_off, y_pitch, h)
        for pin, p in m["pins"].items():
            if p["use"] in ("POWER", "GROUND"):
                continue
            m2_other = rects([r for q, o in m["pins"].items() if q != pin for r in o["layers"].get("Metal2", ())]
                             + list(m["obs"].get("Metal2", ())))
            metal = gdstk.boolean(rects(p["layers"].get("Metal1", ())), [], "or", precision=1e-4)
            out.setdefault(cell, {})[pin] = list(points(metal, xs, ys, m2_other))
    return out


def short_of(counts: dict, bound: int = MIN_POINTS) -> list:
    """(cell, pin, n) for every pin with fewer than bound access points."""
    return [(c, p, len(v)) for c, ps in counts.items() for p, v in ps.items() if len(v) < bound]


def lef_tracks(lef_text: str) -> dict:
    """The routing grid a LEF states in its header comment (views/lef.py writes it)."""
    return parse_make_tracks("\n".join(line for line in lef_text.splitlines() if line.startswith("#")))


def count_text(lef_text: str) -> dict:
    """{cell: {pin: [(x, y), ...]}} of a LEF's signal pins on the grid its header states."""
    from .lef import read_macros
    tracks = lef_tracks(lef_text)
    if set(tracks) != {"Metal1", "Metal2"}:
        raise ValueError(f"the LEF states tracks for {sorted(tracks)}, not Metal1 and Metal2")
    return count_lef(read_macros(lef_text), tracks)


def problems(counts: dict, short: dict, bound: int = MIN_POINTS) -> list:
    """One line per pin below bound that `short` ({(cell, pin): n}, the pins the generator
    cannot give more, each a row of reports/unmet.md) does not list with at least its
    count, and per listed pin that now has more than listed (the list must follow the layout)."""
    bad = []
    for cell, pin, n in short_of(counts, bound):
        if n < short.get((cell, pin), bound):
            bad.append(f"{cell} pin {pin}: {n} Via1 access point{'s' if n != 1 else ''} on the grid, below {bound}"
                       + (f" (listed with {short[(cell, pin)]})" if (cell, pin) in short else ""))
    for (cell, pin), n in sorted(short.items()):
        got = len(counts.get(cell, {}).get(pin, ()))
        if cell in counts and pin not in counts[cell]:
            bad.append(f"{cell} pin {pin}: listed as short but the LEF has no such signal pin")
        elif cell in counts and got > n:
            bad.append(f"{cell} pin {pin}: {got} access points, listed with {n}: update SHORT")
    return bad


# Pins the generators cannot give a second access point (measured on the built LEF): every
# other site centre on a pin track near the pin's Metal1 (along its track, or one track over
# with a stub) is within M1.b of another net's Metal1 or M1_EDGE of the cell's side; mostly
# inputs whose Metal1 is a gate pad between other nets' columns. Each is a row of
# reports/unmet.md (targets()); tests/test_access.py fails when a count here goes up or down.
SHORT = {
    ("inv_x1", "A"): 1,        # 3 sites: Y's strap on the middle Metal2 track, VDD/VSS straps above and below
    ("tspc15_x1", "D"): 1,
    ("lrff_x1", "D"): 1,
    ("cfgmux2_x1", "S"): 1,
    ("cfgmux4_x1", "A2"): 1,
    ("cfgmux4_x1", "S1"): 1,
    ("cfgmux4_x1", "S1N"): 1,
    ("cfglat_x1", "WE"): 1,
    ("aoi21_x1", "B1"): 1,
    ("oai21_x1", "B1"): 1,
    ("nor2_x2", "B"): 1,
    ("mux2_x1", "A1"): 1,
}


def targets() -> list:
    """Issue 15: >= MIN_POINTS Via1 access points per signal pin, measured on build/lib/lessonfab.lef."""
    from pathlib import Path
    from ..report.unmet import Target
    lef = Path(__file__).resolve().parents[2] / "build" / "lib" / "lessonfab.lef"
    counts = count_text(lef.read_text())
    x_pitch = T.ROUTING_TRACKS["Metal2"][1]
    y_pitch = T.ROUTING_TRACKS["Metal1"][3]
    return [Target(f"{cell} pin {pin}: pin access points (Metal2 {_um(x_pitch)} um x Metal1 {_um(y_pitch)} um tracks)",
                   f">= {MIN_POINTS}", f"measured {len(pts)}", "-", len(pts) >= MIN_POINTS, "issue 15 (pin access)")
            for cell, pins in counts.items() for pin, pts in pins.items()]
