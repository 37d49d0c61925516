"""Antenna areas of a cell's pins, from its own drawing: the gate area a pin's net
drives (GatPoly of that net over Activ) and the diffusion area it touches (Activ not
under GatPoly, reached by a Cont under the net's Metal1). The LEF states them as
ANTENNAGATEAREA / ANTENNADIFFAREA, so a router can check the kit's antenna rules
(ratio of metal to gate area) and place diodes where a wire would break them."""
import gdstk

from .. import layers as L


def _poly(rects):
    return [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rects]


def _area(polys) -> float:
    return sum(p.area() for p in polys)


def areas(c) -> dict:
    """{net: {"gate": um^2, "diff": um^2}} for every signal net of the canvas."""
    activ = gdstk.boolean(_poly(c.on(L.ACTIV)), [], "or")
    poly_all = _poly(c.on(L.GATPOLY))
    diffusion = gdstk.boolean(activ, poly_all, "not")      # each polygon one diffusion region
    conts = c.on(L.CONT)
    nets = {n for _, _, n in c.shapes if n and n not in ("VDD", "VSS")}
    out = {}
    for net in sorted(nets):
        gate = gdstk.boolean(_poly(c.on(L.GATPOLY, net)), activ, "and")
        m1 = c.on(L.METAL1, net)
        mine = [k for k in conts if any(r.x0 <= k.x0 and k.x1 <= r.x1 and r.y0 <= k.y0 and k.y1 <= r.y1 for r in m1)]
        regions = [d for d in diffusion
                   if any(d.contain(((k.x0 + k.x1) / 2, (k.y0 + k.y1) / 2)) for k in mine)]
        out[net] = {"gate": _area(gate) / 1e6, "diff": _area(regions) / 1e6}
    return out
