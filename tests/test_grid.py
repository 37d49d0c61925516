"""Grid-routed cells (draw/grid.py, draw/route.py): the template rows they rest on,
and the flip-flop they draw, checked shape by shape before any DRC run."""
import itertools

import gdstk
import pytest

from lessonfab import layers as L
from lessonfab import template as T
from lessonfab.cells.tgff import tgff_x1
from lessonfab.draw import grid
from lessonfab.draw.grid import Split, Wide, build_grid
from lessonfab.draw.stack import Diff, Gate, Island, LayoutError
from lessonfab.rules import rule


def test_grid_rows_meet_their_rules():
    assert T.ROUTE_W >= max(rule("M1_a"), T.CONT)
    assert T.TRACK - T.ROUTE_W // 2 - T.RAIL_W // 2 >= rule("M1_b")       # track 1 beside VSS
    assert T.TRACK - T.ROUTE_W >= rule("M1_b")                             # neighbouring tracks
    assert T.HALF_PITCH < T.NODE_KEEP <= 2 * T.HALF_PITCH                   # the node grid's rule
    assert 2 * T.HALF_PITCH - T.LAND_W >= rule("M1_b")
    assert T.LAND_W == T.CONT + 2 * rule("M1_c1")
    assert T.HALF_PITCH + T.WIDEN - T.LAND_W // 2 - T.ROUTE_W // 2 >= rule("M1_b")
    assert T.GRID_P_ACTIV_BOT - (T.track_y(T.TRACK_P) + T.CONT // 2) >= rule("Cnt_e")
    assert T.CONT + 2 * T.CONT_SLIDE <= T.ROUTE_W


def test_rail_rows_meet_their_rules():
    assert 2 * T.POLY_RAIL_LO >= rule("Gat_b")                              # flipped rows
    assert T.POLY_RAIL_HI - T.POLY_RAIL_LO >= rule("Gat_a")
    assert T.RAIL_N_ACTIV_LO - rule("Gat_c") - T.POLY_RAIL_HI >= rule("Gat_b")
    assert (T.HEIGHT - T.TIE_HALF) - T.TOP_RAIL_HI >= rule("Gat_d")          # a tap's well tie
    assert T.TOP_RAIL_LO - (T.RAIL_P_ACTIV_HI + rule("Gat_c")) >= rule("Gat_b")
    assert T.RAIL_P_ACTIV_HI >= T.P_ACTIV_BOT + 2 * T.TIE_HALF


KIT_DFRBPQ_1_WIDTH = 12960   # nm, sg13g2_dfrbpq_1 (on the kit's 3.78 um row)


@pytest.fixture(scope="module")
def ff():
    return tgff_x1()


def _pairs(c, layer):
    shapes = [(r, n) for l, r, n in c.shapes if l == layer]
    for (a, na), (b, nb) in itertools.combinations(shapes, 2):
        if na != nb:
            yield a, b, na, nb


def test_metal1_of_two_nets_keeps_m1b(ff):
    bad = [(a, b, na, nb) for a, b, na, nb in _pairs(ff, L.METAL1) if a.gap(b) < rule("M1_b")]
    assert bad == []


def test_poly_of_two_nets_keeps_gatb(ff):
    bad = [(a, b, na, nb) for a, b, na, nb in _pairs(ff, L.GATPOLY) if a.gap(b) < rule("Gat_b")]
    assert bad == []


def test_flip_flop_has_its_22_devices(ff):
    cell = ff.to_gdstk()
    poly = [p for p in cell.polygons if (p.layer, p.datatype) == (L.GATPOLY.layer, L.GATPOLY.datatype)]
    activ = [p for p in cell.polygons if (p.layer, p.datatype) == (L.ACTIV.layer, L.ACTIV.datatype)]
    gates = gdstk.boolean(gdstk.boolean(poly, [], "or"), gdstk.boolean(activ, [], "or"), "and")
    assert len(gates) == 22
    for g in gates:   # every channel is one gate length long
        (x0, y0), (x1, y1) = g.bounding_box()
        assert round((x1 - x0) * 1000) == T.GATE_L


def test_flip_flop_on_template_with_pins_on_sites(ff):
    assert ff.width % T.SITE == 0 and ff.width < KIT_DFRBPQ_1_WIDTH
    assert {(l.layer, l.datatype) for l, _, _ in ff.shapes} <= L.ALLOWED
    assert not ff.on(L.METAL2) and not ff.on(L.VIA1)
    pins = ff.on(L.METAL1_PIN)
    names = {t for t, _, _ in ff.labels}
    assert names == {"CLK", "D", "Q", "VDD", "VSS"}
    for text, x, y in ff.labels:
        if text in ("VDD", "VSS"):
            continue
        assert any(p.x0 <= x <= p.x1 and p.y0 <= y <= p.y1 for p in pins), text
        assert y % T.TRACK == 0 and (x - T.M2_OFFSET) % T.SITE == 0, (text, x, y)
        # the Via1 landing around the access point is clear of every other net by M1.b
        land = [r for l, r, n in ff.shapes if l == L.METAL1 and n == text
                and r.x0 <= x - T.ACCESS_L // 2 and r.x1 >= x + T.ACCESS_L // 2
                and r.y0 <= y - T.ACCESS_W // 2 and r.y1 >= y + T.ACCESS_W // 2]
        assert land and ff.m1_clear(land[0], text)


def test_router_is_deterministic(ff):
    grid._MADE.clear()      # route again, not from the cache
    again = tgff_x1()
    assert [(l, r, n) for l, r, n in again.shapes] == [(l, r, n) for l, r, n in ff.shapes]


def test_a_gate_boxed_in_by_two_walls_is_named():
    # an inverter whose output strap and a second output strap leave its gate no contact
    isl = Island(400, 560, [Diff("Y", "Y"), Gate("A"), Diff("Z", "Z"), Gate("B"), Diff("VSS", "VDD")])
    with pytest.raises(LayoutError):
        build_grid("boxed", [isl], ["A", "Y", "Z", "B"], rounds=20)


def test_split_gate_and_wide_columns_route_a_buffer():
    isl = Island(400, 560, [Diff("VSS", "VDD"), Gate("A"), Wide(), Diff("n", "n"), Wide(), Gate("n"),
                            Diff("VSS", "VDD"), Split("n", None), Diff("X", None)])
    c = build_grid("t", [isl], ["A", "X"], rounds=50)
    assert not [1 for a, b, _, _ in _pairs(c, L.METAL1) if a.gap(b) < rule("M1_b")]


def test_wire_nodes_and_its_errors():
    from lessonfab.draw.grid import Wire
    from lessonfab.draw.stack import LayoutError
    assert Wire("n", ((1, 2), (1, 4), (3, 4))).nodes() == [(1, 2), (1, 3), (1, 4), (2, 4), (3, 4)]
    with pytest.raises(LayoutError, match="neither along a track"):
        Wire("n", ((1, 2), (2, 3))).nodes()


def test_a_hand_drawn_net_is_drawn_as_given_and_routed_around():
    from lessonfab import template as T
    from lessonfab.cells.tspc import tspc_islands
    from lessonfab.draw.grid import Wire, build_grid, columns
    from lessonfab.draw.stack import LayoutError
    isl = tspc_islands()
    at = columns(isl)
    first, second = at[2, 4], at[2, 8]    # the keeper island's two Diff("m5", None), as lab 3 draws them
    wires = (Wire("m5", ((first, T.TRACK_NDIFF), (first, T.TRACK_BELOW_N), (second, T.TRACK_BELOW_N),
                         (second, T.TRACK_NDIFF))),)
    c = build_grid("tspc15_x1", isl, ["CLK", "D", "Q"], rails=("CLK", "X"), wires=wires)
    assert c.routes["m5"] == sorted({n for w in wires for n in w.nodes()})
    assert all(not set(v) & set(c.routes["m5"]) for k, v in c.routes.items() if k != "m5")
    with pytest.raises(LayoutError, match="not pins, supplies or poly rails"):
        build_grid("tspc15_x1", isl, ["CLK", "D", "Q"], rails=("CLK", "X"), wires=(Wire("Q", ((first, 2), (first, 3))),))
