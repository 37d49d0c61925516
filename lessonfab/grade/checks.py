"""Checks on the student's drawing itself (no tool run): size limits, boundary, pins
and their Via1 access; and the checks read from tool results (devices, timing)."""
from pathlib import Path

import gdstk

from .. import layers as L
from .. import template as T
from ..cells import REGISTRY
from ..rules import rule
from ..views import access


def _size(rep) -> int:
    try:
        return max(1, rep.size)   # 0: no repetition
    except RuntimeError:
        return 1


def polygon_count(cell, memo=None) -> int:
    """Polygons and paths of a cell, every reference and array expanded, without expanding them."""
    memo = {} if memo is None else memo
    if cell.name in memo:
        return memo[cell.name]
    memo[cell.name] = 0    # a reference cycle counts nothing more
    n = sum(_size(p.repetition) for p in cell.polygons) + len(cell.paths)
    for ref in cell.references:
        if isinstance(ref.cell, gdstk.Cell):
            n += _size(ref.repetition) * polygon_count(ref.cell, memo)
    memo[cell.name] = n
    return n


def size_check(lab, name: str, cell) -> tuple:
    """Polygon count and bounding-box area against the lab's limits, before anything is flattened."""
    n = polygon_count(cell)
    if n > lab.max_polygons:
        return False, f"{name} has {n} polygons (limit {lab.max_polygons}): far more than the cell needs"
    bb = cell.bounding_box()
    if bb is None:
        return False, f"{name} is empty"
    rb = REGISTRY[name].make().to_gdstk().bounding_box()
    ref_area = (rb[1][0] - rb[0][0]) * (rb[1][1] - rb[0][1])
    area = (bb[1][0] - bb[0][0]) * (bb[1][1] - bb[0][1])
    if area > lab.max_area * ref_area:
        return False, (f"{name} spans {area:.1f} um2 ({bb[1][0] - bb[0][0]:.2f} x {bb[1][1] - bb[0][1]:.2f} um), "
                       f"far above the library cell's {ref_area:.1f} um2 (limit {lab.max_area}x)")
    return True, f"{n} polygons, {area:.1f} um2 bounding box (library cell {ref_area:.1f} um2)"


def boundary_check(cell) -> tuple:
    polys = cell.get_polygons(layer=L.PRBOUNDARY.layer, datatype=L.PRBOUNDARY.datatype)
    if not polys:
        return False, "no prBoundary (189/0)"
    (x0, y0), (x1, y1) = polys[0].bounding_box()
    w, h = round((x1 - x0) * 1000), round((y1 - y0) * 1000)
    ok = (round(x0 * 1000), round(y0 * 1000)) == (0, 0) and h == T.HEIGHT and w % T.SITE == 0
    return ok, f"prBoundary {w} x {h} nm at ({x0:g}, {y0:g})" + (
        "" if ok else f"; expected origin (0, 0), height {T.HEIGHT} nm, width a multiple of {T.SITE} nm")


def access_point(name: str, label_xy, metal, pins):
    """A grid point (site centre, track) whose Via1 landing lies inside the label's own
    Metal1 shape and its pin shape (views/access.py); (x, y) nm or None."""
    lx, ly = label_xy
    own = [p for p in metal if p.contain((lx / 1000, ly / 1000))]
    if not own:
        return None
    region = gdstk.boolean(own, pins, "and", precision=1e-4)
    x1 = max(p.bounding_box()[1][0] for p in own) * 1000
    xs = access.grid_xs(T.M2_OFFSET, T.SITE, round(x1) + T.SITE)
    ys = access.grid_ys(0, T.TRACK, T.HEIGHT)
    return next(access.points(region, xs, ys), None)


def pin_check(cell, name: str) -> tuple:
    """Every signal pin: a label on Metal1 text (8/25) over a Metal1 pin shape (8/2), on the pin grid,
    with a Via1 landing on a grid point inside its Metal1 shape; VDD and VSS labelled."""
    spec = REGISTRY[name]
    want = [o for o, _ in spec.outputs] + list(spec.inputs)
    labels = {lb.text: (round(lb.origin[0] * 1000), round(lb.origin[1] * 1000)) for lb in cell.labels
              if (lb.layer, lb.texttype) == (L.METAL1_TEXT.layer, L.METAL1_TEXT.datatype)}
    pins = cell.get_polygons(layer=L.METAL1_PIN.layer, datatype=L.METAL1_PIN.datatype)
    metal = gdstk.boolean(cell.get_polygons(layer=L.METAL1.layer, datatype=L.METAL1.datatype), [], "or",
                          precision=1e-4)
    problems = []
    for pname in want + ["VDD", "VSS"]:
        if pname not in labels:
            problems.append(f"no label {pname} on Metal1 text (8/25)")
            continue
        x, y = labels[pname]
        if pname not in want:
            continue
        if not any(p.contain((x / 1000, y / 1000)) for p in pins):
            problems.append(f"label {pname} at ({x / 1000:g}, {y / 1000:g}) um is not on a Metal1 pin shape (8/2)")
            continue
        if y % T.TRACK or (x - T.M2_OFFSET) % T.SITE:
            problems.append(f"pin {pname} at ({x / 1000:g}, {y / 1000:g}) um is off the grid (tracks every "
                            f"{T.TRACK / 1000:g} um, site centres {T.M2_OFFSET / 1000:g} + k * {T.SITE / 1000:g} um)")
        if access_point(pname, (x, y), metal, pins) is None:
            (a, b), _ = access.via1_landings()
            problems.append(f"pin {pname}: no Via1 can land on it: no grid point inside its Metal1 shape has room "
                            f"for a Via1 ({rule('V1_a') / 1000:g} um, V1.a) with its Metal1 enclosure "
                            f"({a / 1000:g} x {b / 1000:g} um, V1.c/V1.c1); widen the pin's Metal1 around a site "
                            f"centre on a track")
    return not problems, "every pin labelled on the grid with a Via1 landing" if not problems else "; ".join(problems)


def device_check(lab, extracted: Path) -> tuple:
    """Devices and clock gates counted in the layout (the LVS-extracted netlist)."""
    from ..verify.devices import census, devices, differences
    got = census(devices(extracted.read_text()))
    bad = differences(got, dict(lab.devices))
    return not bad, (f"{got['total']} devices, {got['clock_gates']} gates on CLK in the layout" if not bad
                     else "layout has " + "; ".join(bad))


def seq_timing_check(lab, netlist, work, ref_lib) -> tuple:
    """Clock-to-Q at the reference point against the lab's reference Liberty."""
    from ..char.sequential import clock_bench
    from ..views.verilog import REF_LOAD, REF_SLEW
    from ..verify.viewcheck import liberty_table, lookup
    clk, _, q = REGISTRY[lab.cell].seq
    got = clock_bench(lab.cell, netlist, "typ", work / "timing", [], slews=(REF_SLEW,), loads=(REF_LOAD,))
    lib = Path(ref_lib).read_text()
    worst = []
    for t in ("cell_rise", "cell_fall"):
        ref = lookup(*liberty_table(lib, lab.cell, q, clk, t), REF_SLEW, REF_LOAD)
        worst.append((got[t][0][0] / ref, t, got[t][0][0], ref))
    r, t, g, ref = max(worst)
    return r <= lab.delay_bound, (f"clock-to-Q {t} {g:.4f} ns vs reference {ref:.4f} ns ({r:.2f}x, bound "
                                  f"{lab.delay_bound}x) at typ, CLK slew {REF_SLEW} ns, load {REF_LOAD} pF")


def timing_check(lab, netlist, work, ref_lib) -> tuple:
    from ..char.arcs import arcs
    from ..char.characterise import measure_arc
    from ..char.corners import CORNERS
    from ..views.verilog import REF_LOAD, REF_SLEW
    from ..verify.viewcheck import liberty_table
    a = arcs(REGISTRY[lab.cell])[0]
    got = measure_arc(lab.cell, netlist, CORNERS["typ"], a, work / "timing", [], slews=(REF_SLEW,), loads=(REF_LOAD,))
    lib = Path(ref_lib).read_text()
    worst = []
    for t in ("cell_rise", "cell_fall"):
        i1, i2, v = liberty_table(lib, lab.cell, a.out, a.pin, t)
        ref = v[i1.index(REF_SLEW)][i2.index(REF_LOAD)]
        worst.append((got[t][0][0] / ref, t, got[t][0][0], ref))
    r, t, g, ref = max(worst)
    return r <= lab.delay_bound, (f"{t} {g:.4f} ns vs reference {ref:.4f} ns ({r:.2f}x, bound {lab.delay_bound}x) "
                                  f"at typ, slew {REF_SLEW} ns, load {REF_LOAD} pF")
