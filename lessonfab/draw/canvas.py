"""A cell under construction: rectangles on kit layers, in integer nm on the 5 nm grid."""
from dataclasses import dataclass, field

import gdstk

from .. import layers as L
from ..rules import rule
from ..template import GRID


class OffGrid(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for v in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(v, int) or v % GRID:
                raise OffGrid(f"coordinate {v!r} nm is not on the {GRID} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    def gap(self, o: "Rect") -> float:
        """Euclidean distance between two rectangles (0 when they touch or overlap)."""
        dx = max(o.x0 - self.x1, self.x0 - o.x1, 0)
        dy = max(o.y0 - self.y1, self.y0 - o.y1, 0)
        return (dx * dx + dy * dy) ** 0.5


@dataclass
class Canvas:
    name: str
    width: int = 0
    shapes: list = field(default_factory=list)      # (Layer, Rect, net)
    labels: list = field(default_factory=list)      # (text, x, y)

    def rect(self, layer, x0, y0, x1, y1, net=None) -> Rect:
        r = Rect(x0, y0, x1, y1)
        self.shapes.append((layer, r, net))
        return r

    def label(self, text, x, y):
        Rect(x, y, x + GRID, y + GRID)  # grid check
        self.labels.append((text, x, y))

    def on(self, layer, net=None):
        return [r for l, r, n in self.shapes if l == layer and (net is None or n == net)]

    def m1_clear(self, r: Rect, net) -> bool:
        """True when r keeps M1.b from every Metal1 shape of another net."""
        return all(o.gap(r) >= rule("M1_b") for l, o, n in self.shapes
                   if l == L.METAL1 and n != net)

    def no_notch(self, rs, net, more=()) -> bool:
        """True when rectangles rs added to net's Metal1 (and `more` of its shapes not drawn yet)
        leave no gap narrower than M1.b between two of its parts that the net's Metal1 does not fill."""
        own = [o for l, o, n in self.shapes if l == L.METAL1 and n == net] + list(more) + list(rs)
        filled = None
        for r in rs:
            for o in own:
                if not 0 < o.gap(r) < rule("M1_b"):
                    continue
                (x0, x1), (y0, y1) = (sorted((max(r.x0, o.x0), min(r.x1, o.x1))),
                                      sorted((max(r.y0, o.y0), min(r.y1, o.y1))))
                if x1 == x0:
                    x0, x1 = x0 - GRID, x1 + GRID
                if y1 == y0:
                    y0, y1 = y0 - GRID, y1 + GRID
                if filled is None:
                    filled = gdstk.boolean([_poly(q) for q in own], [], "or", precision=1e-4)
                if gdstk.boolean([_poly(Rect(x0, y0, x1, y1))], filled, "not", precision=1e-4):
                    return False
        return True

    def to_gdstk(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for layer, r, _ in self.shapes:
            cell.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                     layer=layer.layer, datatype=layer.datatype))
        for text, x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=L.METAL1_TEXT.layer,
                                 texttype=L.METAL1_TEXT.datatype))
        return cell


def _poly(r: Rect):
    return gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000))


def write_gds(cells, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    lib.write_gds(str(path))
