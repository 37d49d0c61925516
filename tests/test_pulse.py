"""Issue 15: the flip-flops' clock limits in the Liberty are what char/pulse.py measured,
the tables reach the clock's max_transition, and a measured least pulse is a boundary
(it captures at the stated width and not 5 ps below it)."""
import json
import re

import pytest

from lessonfab import build
from lessonfab.cells import REGISTRY
from lessonfab.char import pulse
from lessonfab.char.corners import CORNERS
from lessonfab.char.spice import session
from lessonfab.report import clocklimits
from lessonfab.verify.viewcheck import liberty_table
from lessonfab.views import liberty

FFS = [n for n, s in REGISTRY.items() if s.kind == "seq"]


def _pin(text, cell, pin):
    m = re.search(rf"\n  cell \({cell}\) \{{(.*?)\n  \}}", text, re.S).group(1)
    return re.search(rf"\n    pin \({pin}\) \{{(.*?)\n    \}}", m, re.S).group(1)


def _mpw(pin_text, name):
    t = re.search(rf"{name} \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);\s*values \(\"([^\"]+)\"\)", pin_text, re.S)
    return [float(x) for x in t.group(1).split(",")], [float(x) for x in t.group(2).split(",")]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_states_the_measured_clock_limits(manifest, corner):
    text = liberty.lib_path(build.BUILD, corner).read_text()
    for cell in FFS:
        r = json.loads((build.BUILD / "char" / corner / f"{cell}.pulse.json").read_text())
        clk = _pin(text, cell, "CLK")
        mt = float(re.search(r"max_transition : ([\d.e-]+);", clk).group(1))
        assert mt == pytest.approx(r["max_clk_slew"]["bound"], rel=1e-5)
        i1, _, rows = liberty_table(text, cell, "Q", "CLK", "cell_rise")
        assert i1[-1] == pytest.approx(mt, rel=1e-3), f"{cell}: clock-to-Q table stops at {i1[-1]} below {mt}"
        assert len(rows) == len(i1)
        for name, key in (("rise_constraint", "high"), ("fall_constraint", "low")):
            idx, vals = _mpw(clk, name)
            assert idx[-1] == pytest.approx(mt, rel=1e-3) and vals == pytest.approx(r["min_pulse"][key], rel=1e-5)
        if REGISTRY[cell].clear:
            idx, vals = _mpw(_pin(text, cell, REGISTRY[cell].clear), "fall_constraint")
            assert vals == pytest.approx(r["min_pulse"]["clear"], rel=1e-5)


def test_unmet_rows_where_a_clock_bound_is_below_the_kits(manifest):
    rows = clocklimits.targets()
    assert len(rows) == len(FFS) * len(CORNERS)
    for t in rows:
        assert t.met == (float(t.measured.split()[0]) >= 2.5074)


def test_least_pulse_is_a_boundary(manifest, tmp_path):
    """tgff_x1 at typ, fastest CLK slew: the Liberty's high and low pulse capture both
    values, 5 ps narrower they do not (one probe each, the bench of char/pulse.py); the
    same for tgffr_x1's clear pulse."""
    corner, s = "typ", 0.0186
    v = CORNERS[corner].vdd
    text = liberty.lib_path(build.BUILD, corner).read_text()
    cell = "tgff_x1"
    net = (build.BUILD / "pex" / cell / f"{cell}_c.spice").resolve()
    clk = _pin(text, cell, "CLK")
    with session():
        for name, high in (("rise_constraint", True), ("fall_constraint", False)):
            w = _mpw(clk, name)[1][0]
            got = [pulse.pulse_passes(cell, net, corner, high, s, x, tmp_path / f"{name}_{x}", []) for x in (w, w - 0.005)]
            assert got == [True, False], (name, w, got)
    cell = "tgffr_x1"
    net = (build.BUILD / "pex" / cell / f"{cell}_c.spice").resolve()
    w = _mpw(_pin(text, cell, "RESET_B"), "fall_constraint")[1][0]
    with session():
        got = [pulse.clear_passes(cell, net, corner, s, x, tmp_path / f"clear_{x}", []) for x in (w, w - 0.005)]
    assert got == [True, False], (w, got)
