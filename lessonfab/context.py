"""Layouts that place cells in context: between two taps, and the abutment array."""
import gdstk

from . import template as T
from .cells import REGISTRY


def _um(nm: int) -> float:
    return nm / 1000


PROBE = "inv_x1"  # a device beside cells that have none, so LVS has a circuit to compare


def between_taps(name: str):
    """Top cell ctx_<name>: tap | cell | tap on one row, and for a cell without
    devices tap | cell | inv_x1 | tap. Returns (top, all cells, names in order)."""
    order = [name] if REGISTRY[name].has_devices else [name, PROBE]
    made = {n: REGISTRY[n].make().to_gdstk() for n in {"tap", *order}}
    top = gdstk.Cell(f"ctx_{name}")
    x = 0
    for n in ["tap", *order, "tap"]:
        top.add(gdstk.Reference(made[n], (_um(x), 0)))
        x += _width(made[n])
    return top, [top, *made.values()], ["tap", *order, "tap"]


def _width(cell) -> int:
    """Cell width in nm from its prBoundary."""
    (x0, _), (x1, _) = [tuple(p) for p in cell.bounding_box()]
    for poly in cell.polygons:
        if poly.layer == 189:
            (x0, _), (x1, _) = poly.bounding_box()
            return round((x1 - x0) * 1000)
    raise ValueError(f"{cell.name} has no prBoundary")
