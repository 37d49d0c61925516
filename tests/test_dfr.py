"""tgffr_x1, the flip-flop with asynchronous active-low reset (issue 14): its clear in
the Liberty and re-simulated, Yosys and OpenSTA on it, the function check that tells a
model without the reset from the cell, and its report. (DRC, LVS, function after
extraction at three corners and the regenerated views are the registry-wide tests; its
swapped pins and cut RESET_B are in test_damage.py.)"""
import random
import re

import pytest

from lessonfab.build import BUILD, ROOT
from lessonfab.cells import REGISTRY
from lessonfab.char import clear
from lessonfab.char.functional import check as functional_check
from lessonfab.report import dfr, ffcompare
from lessonfab.verify.viewcheck import liberty_table

CELL = "tgffr_x1"
LIB = ROOT / "lib" / "lessonfab_typ_1p20V_25C.lib"
NET = BUILD / "pex" / CELL / f"{CELL}_c.spice"


def cell_text(lib_text):
    return re.search(rf"cell \({CELL}\) \{{(.*?)\n  \}}", lib_text, re.S).group(1)


def clear_constraint(lib_text, kind, i, j):
    p = re.search(r"pin \(RESET_B\) \{(.*?)\n    \}", cell_text(lib_text), re.S).group(1)
    t = [g for g in re.findall(r"timing \(\) \{(.*?)\n      \}", p, re.S) if f"{kind}_rising" in g][0]
    v = re.search(r"rise_constraint \(\w+\) \{\s*values \((.*?)\);", t, re.S).group(1)
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', v)][i][j]


def test_liberty_states_the_clear():
    text = cell_text(LIB.read_text())
    assert 'clear : "!RESET_B";' in re.search(r"ff \(IQ, IQN\) \{(.*?)\}", text, re.S).group(1)
    assert "timing_type : recovery_rising;" in text and "timing_type : removal_rising;" in text
    i1, i2, fall = liberty_table(LIB.read_text(), CELL, "Q", "RESET_B", "cell_fall")
    assert len(fall) == len(i1) and all(0 < x < 2 for r in fall for x in r)
    with pytest.raises(Exception):   # Q never rises from RESET_B
        liberty_table(LIB.read_text(), CELL, "Q", "RESET_B", "cell_rise")


@pytest.mark.parametrize("key", [f"dfflibmap_clear_{CELL}", f"sta_clear_{CELL}_typ", f"sta_clear_{CELL}_slow",
                                 f"dfflibmap_{CELL}", f"sta_ff_{CELL}_typ", f"sta_ff_{CELL}_slow"])
def test_yosys_maps_and_opensta_times_it(manifest, key):
    v = manifest["views"][key]
    assert v["ok"], v["detail"]


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_recovery_removal_resimulate_within_the_table(manifest, kind, tmp_path):
    seed = random.SystemRandom().randrange(100000)
    rng = random.Random(seed)
    axis = clear.constraint_slews(CELL)
    i, j = rng.randrange(len(axis)), rng.randrange(len(axis))
    want = clear_constraint(LIB.read_text(), kind, i, j)
    got = clear.constraint(CELL, NET.resolve(), "typ", tmp_path, [], kind, axis[i], axis[j])
    assert abs(got - want) <= max(0.10 * abs(want), 0.005), (seed, kind, i, j, got, want)


def test_clear_arc_resimulates_within_the_table(manifest, tmp_path):
    seed = random.SystemRandom().randrange(100000)
    rng = random.Random(seed)
    i1, i2, fall = liberty_table(LIB.read_text(), CELL, "Q", "RESET_B", "cell_fall")
    i, j = rng.randrange(len(i1)), rng.randrange(len(i2))
    got = clear.clear_bench(CELL, NET.resolve(), "typ", tmp_path, [], slews=(i1[i],), loads=(i2[j],))
    assert abs(got["cell_fall"][0][0] - fall[i][j]) <= 0.10 * fall[i][j], (seed, i, j, got["cell_fall"], fall[i][j])


def test_function_check_tells_a_model_without_reset(manifest, tmp_path, monkeypatch):
    """The function check drives RESET_B: the cell fails against a model that ignores it."""
    assert manifest and functional_check(CELL, NET.resolve(), "typ", tmp_path / "good").ok
    spec = type(REGISTRY[CELL])
    model = spec.verilog
    wrong = ROOT / "tests" / "cases" / "dfr" / "tgffr_x1_noclear.v"
    monkeypatch.setattr(spec, "verilog", property(lambda s: wrong if s.name == CELL else model.fget(s)))
    r = functional_check(CELL, NET.resolve(), "typ", tmp_path / "wrong")
    assert not r.ok and "differ" in r.detail, r.detail


def test_report_beside_the_kit_and_targets(manifest):
    text = (ROOT / "reports" / "dfr.md").read_text()
    assert "sg13g2_dfrbpq_1 (our bench)" in text and "RESET_B -> Q (clear) ns" in text
    a, cq, cqp = dfr.ratios()
    assert 0.5 < a < 1.0 and cq > 0 and cqp > 0
    rows = {t.figure.split(" ")[1]: t for t in dfr.targets()}
    assert rows["area"].met == (a <= dfr.AREA_MAX) and rows["clock-to-Q"].met == (cq <= dfr.CQ_MAX * cqp)
    ours = ffcompare.kit_clear_liberty(dfr.PEER, "typ")
    assert set(ours) == {"clear_fall", "rb_cap_pf", "recovery", "removal"}
