"""Multi-input logic cells (issue 14): the arcs characterised for them, how the Liberty
states non-unate inputs, and the figures against their kit peers."""
import re

import pytest

from lessonfab.build import ROOT
from lessonfab.cells import REGISTRY, CellSpec
from lessonfab.char.arcs import arcs
from lessonfab.report import logic
from lessonfab.verify.viewcheck import liberty_table, timing_whens

LIB = ROOT / "lib" / "lessonfab_typ_1p20V_25C.lib"
MULTI = [n for n, s in REGISTRY.items() if s.kind == "logic" and len(s.inputs) > 1]


def spec(fn: str, inputs: tuple) -> CellSpec:
    return CellSpec("probe", 0, None, None, outputs=(("Y", fn),), inputs=inputs)


def test_every_input_of_a_unate_cell_has_one_arc():
    a = arcs(spec("!(A&B)", ("A", "B")))
    assert [(x.pin, x.positive, x.side, x.conditional) for x in a] == \
        [("A", False, (("B", 1),), False), ("B", False, (("A", 1),), False)]


def test_a_non_unate_input_has_both_senses_each_under_its_side_state():
    a = arcs(spec("(A^B)", ("A", "B")))
    assert [(x.pin, x.positive, x.side, x.conditional) for x in a] == [
        ("A", True, (("B", 0),), True), ("A", False, (("B", 1),), True),
        ("B", True, (("A", 0),), True), ("B", False, (("A", 1),), True)]
    mux = arcs(spec("(S&A1)|(!S&A0)", ("A0", "A1", "S")))
    s = [x for x in mux if x.pin == "S"]
    assert [(x.positive, x.when, x.sdf_cond) for x in s] == [
        (True, "!A0&A1", "A0 == 1'b0 && A1 == 1'b1"), (False, "A0&!A1", "A0 == 1'b1 && A1 == 1'b0")]
    assert all(not x.conditional for x in mux if x.pin != "S")


def test_the_side_state_leaves_a_single_series_path():
    """aoi21's B1 pulls Y up through A1 || A2: characterised with one of them on, the slow
    case (both low would be the fast one); oai21's B1 likewise pulls down through one."""
    (b1,) = [x for x in arcs(spec("!((A1&A2)|B1)", ("A1", "A2", "B1"))) if x.pin == "B1"]
    assert sorted(dict(b1.side).values()) == [0, 1]
    (b1,) = [x for x in arcs(spec("!((A1|A2)&B1)", ("A1", "A2", "B1"))) if x.pin == "B1"]
    assert sorted(dict(b1.side).values()) == [0, 1]


@pytest.mark.parametrize("name", MULTI)
def test_liberty_states_every_arc_of_a_multi_input_cell(name):
    s = REGISTRY[name]
    text = LIB.read_text()
    out = s.outputs[0][0]
    for a in arcs(s):
        whens = timing_whens(text, name, out, a.pin)
        if a.conditional:
            assert a.when in whens and None in whens, (a, whens)
        else:
            assert whens == [None], (a, whens)


@pytest.mark.parametrize("name", [n for n in MULTI if any(a.conditional for a in arcs(REGISTRY[n]))])
def test_the_unconditional_arc_of_a_non_unate_input_is_the_worse_sense(name):
    s = REGISTRY[name]
    text = LIB.read_text()
    out = s.outputs[0][0]
    pin = next(a.pin for a in arcs(s) if a.conditional)
    senses = [a for a in arcs(s) if a.pin == pin]
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        _, _, worst = liberty_table(text, name, out, pin, table, when="")
        sides = [liberty_table(text, name, out, pin, table, when=a.when)[2] for a in senses]
        assert worst == [[max(v) for v in zip(*rows)] for rows in zip(*sides)], table
    sense = re.search(rf'related_pin : "{pin}";\s*timing_sense : (\w+);\s*timing_type : combinational;'
                      r'(?!\s*when)', text[text.index(f"cell ({name})"):])
    assert sense.group(1) == "non_unate"


def test_every_logic_cell_has_a_kit_peer_in_the_kit():
    from lessonfab.kit import kit_sizes
    kit = kit_sizes()
    assert [n for n in logic.logic_cells() if REGISTRY[n].kit_peer not in kit] == []
    assert set(logic.logic_cells()) == {n for n, s in REGISTRY.items() if s.kind == "logic"}


def test_logic_targets_are_all_stated_and_can_fail():
    rows = logic.targets()
    assert len(rows) == 1 + len(logic.logic_cells())
    assert rows[0].target == "<= 0.75x" and all(r.target == "<= 1.1x" for r in rows[1:])
    # a ratio above the bound is unmet, never met by default
    assert logic.geomean([0.9, 0.9]) > logic.AREA_TARGET


# --- the drawings, shape by shape, before any DRC run ----------------------------

def _pairs(c, layer):
    import itertools
    shapes = [(r, n) for l, r, n in c.shapes if l == layer]
    for (a, na), (b, nb) in itertools.combinations(shapes, 2):
        if na != nb:
            yield a, b, na, nb


@pytest.mark.parametrize("name", logic.logic_cells())
def test_metal1_and_poly_of_two_nets_keep_their_space(name):
    from lessonfab import layers as L
    from lessonfab.rules import rule
    c = REGISTRY[name].make()
    assert [(n1, n2) for a, b, n1, n2 in _pairs(c, L.METAL1) if a.gap(b) < rule("M1_b")] == []
    assert [(n1, n2) for a, b, n1, n2 in _pairs(c, L.GATPOLY) if a.gap(b) < rule("Gat_b")] == []


@pytest.mark.parametrize("name", ["inv_x4", "buf_x4", "buf_x8"])
def test_a_gate_bar_joins_a_stage_with_one_contact(name):
    """Every finger of a multi-finger stage hangs on one poly bar on the gate track: one
    gate contact per net (the output's Metal1 crosses the bar)."""
    from lessonfab import layers as L
    from lessonfab import template as T
    c = REGISTRY[name].make()
    y = T.track_y(T.TRACK_GATE)
    cuts = [r for r in c.on(L.CONT) if r.y0 < y < r.y1]
    assert len(cuts) == len(REGISTRY[name].inputs) + (1 if name.startswith("buf") else 0), cuts


def test_deep_supply_contacts_sit_beside_the_rail():
    """oai21's NMOS fills the band: its VSS contact is on track 1, so n1 passes over the
    supply column on the diffusion track."""
    from lessonfab import layers as L
    from lessonfab import template as T
    c = REGISTRY["oai21_x1"].make()
    y1 = T.track_y(T.TRACK_BELOW_N)
    assert any(r.y0 < y1 < r.y1 for r in c.on(L.CONT) if r.y1 < T.track_y(T.TRACK_NDIFF))
