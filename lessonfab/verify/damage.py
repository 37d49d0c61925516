"""Deliberate damage to a copy of a cell, to prove that DRC and LVS catch it."""
import copy

from .. import layers as L
from .. import template as T
from ..draw.canvas import Canvas, Rect
from ..rules import rule


def cut_m1_space(c: Canvas, short_by: int = T.GRID) -> Canvas:
    """Grow one Metal1 shape toward its nearest other-net neighbour (side by side)
    until the space is M1.b - short_by."""
    d = copy.deepcopy(c)
    m1 = [(r, n) for l, r, n in d.shapes if l == L.METAL1 and n]
    best = None
    for a, na in m1:
        for b, nb in m1:
            if na == nb or not (a.y0 < b.y1 and b.y0 < a.y1) or b.x0 < a.x1:
                continue
            gap = b.x0 - a.x1
            if best is None or gap < best[0]:
                best = (gap, a, na)
    if best is None:
        raise ValueError(f"{c.name}: no side-by-side Metal1 pair to damage")
    gap, a, net = best
    grow = gap - (rule("M1_b") - short_by)
    d.rect(L.METAL1, a.x1 - T.GRID, a.y0, a.x1 + grow, a.y1, net=net)
    return d


def remove_gate_contact(c: Canvas, which: int = 0) -> Canvas:
    """Drop a contact on the gate track: the only contact of that gate node."""
    d = copy.deepcopy(c)
    gy = T.track_y(T.TRACK_GATE)
    hits = [i for i, (l, r, _) in enumerate(d.shapes) if l == L.CONT and r.y0 < gy < r.y1]
    if not hits:
        raise ValueError(f"{c.name}: no gate contact to remove")
    del d.shapes[hits[which]]
    return d


def swap_pin_labels(c: Canvas, a: str, b: str) -> Canvas:
    """Exchange two pins' labels (a student's swapped D and CLK)."""
    d = copy.deepcopy(c)
    d.labels = [(b if t == a else a if t == b else t, x, y) for t, x, y in d.labels]
    return d


def float_gate(c: Canvas, net: str) -> Canvas:
    """Remove every contact on the gate poly of net: those gates float (a keeper whose
    gate a student never connected)."""
    d = copy.deepcopy(c)
    polys = [r for l, r, n in d.shapes if l == L.GATPOLY and n == net]
    if not polys:
        raise ValueError(f"{c.name}: no gate poly on net {net}")
    hit = lambda r: any(r.x0 < p.x1 and p.x0 < r.x1 and r.y0 < p.y1 and p.y0 < r.y1 for p in polys)
    before = len(d.shapes)
    d.shapes = [(l, r, n) for l, r, n in d.shapes if not (l == L.CONT and hit(r))]
    if len(d.shapes) == before:
        raise ValueError(f"{c.name}: the gates of {net} have no contact to remove")
    return d


def cut_net(c: Canvas, net: str) -> Canvas:
    """Remove the Metal1 of an inner net: what the diffusion and poly alone join stays
    joined, the rest of the node is cut off (a student's missing wire)."""
    d = copy.deepcopy(c)
    before = len(d.shapes)
    d.shapes = [(l, r, n) for l, r, n in d.shapes if not (l == L.METAL1 and n == net)]
    if len(d.shapes) == before:
        raise ValueError(f"{c.name}: no Metal1 on net {net}")
    return d
