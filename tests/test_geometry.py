"""Drawing: off-grid coordinates fail when made; every cell is on the template."""
import pytest

from lessonfab import layers as L
from lessonfab import template as T
from lessonfab.cells import REGISTRY
from lessonfab.draw.canvas import OffGrid, Rect


def test_off_grid_coordinate_is_an_error():
    with pytest.raises(OffGrid):
        Rect(0, 0, 482, 3360)


@pytest.mark.parametrize("name", list(REGISTRY))
def test_cell_on_template(name):
    c = REGISTRY[name].make()
    assert c.name == name
    assert c.width % T.SITE == 0
    (b,) = c.on(L.PRBOUNDARY)
    assert (b.x0, b.y0, b.x1, b.y1) == (0, 0, c.width, T.HEIGHT)
    assert {(l.layer, l.datatype) for l, _, _ in c.shapes} <= L.ALLOWED
    # every signal pin has its label inside a pin shape on a track and a site centre
    pins = c.on(L.METAL1_PIN)
    for text, x, y in c.labels:
        if text in ("VDD", "VSS"):
            continue
        assert any(p.x0 <= x <= p.x1 and p.y0 <= y <= p.y1 for p in pins), text
        assert y % T.TRACK == 0 and (x - T.M2_OFFSET) % T.SITE == 0, (text, x, y)
