"""Issue 15: every signal pin has at least 2 Via1 access points on the routing grid (Metal2
tracks x Metal1 tracks, as the ORFS platform makes them and the LEF states them), counted
from the built LEF (views/access.py); a pin the generators cannot give 2 is listed in
access.SHORT with its count and is a row of reports/unmet.md."""
import pytest

from lessonfab import template as T
from lessonfab.build import BUILD, ROOT
from lessonfab.flow import platform
from lessonfab.views import access

CASES = ROOT / "tests" / "cases" / "access"
LEF = BUILD / "lib" / "lessonfab.lef"


def test_lef_states_the_platform_tracks(manifest):
    stated = access.lef_tracks(LEF.read_text())
    made = access.parse_make_tracks(platform.make_tracks_tcl())
    assert set(stated) == {"Metal1", "Metal2"}
    assert stated == {k: made[k] for k in stated} == T.ROUTING_TRACKS
    # Metal2 over the site centres at the site pitch, Metal1 on the cell's tracks from the VSS rail
    assert stated["Metal2"][:2] == (T.M2_OFFSET, T.SITE) and stated["Metal1"][2:] == (0, T.TRACK)


def test_every_signal_pin_has_two_access_points(manifest):
    counts = access.count_text(LEF.read_text())
    assert sum(len(p) for p in counts.values()) > len(counts)     # the pins were read
    assert access.problems(counts, access.SHORT) == []


def test_each_short_pin_is_an_unmet_row(manifest):
    rows = {t.figure.split(":")[0]: t for t in access.targets()}
    for (cell, pin), n in access.SHORT.items():
        t = rows[f"{cell} pin {pin}"]
        assert not t.met and t.measured == f"measured {n}" and t.target == f">= {access.MIN_POINTS}"
    assert all(t.met for f, t in rows.items() if tuple(f.split(" pin ")) not in access.SHORT)


@pytest.fixture(scope="module")
def damaged():
    return access.count_text((CASES / "short.lef").read_text())


def test_a_pin_with_one_access_point_is_named(damaged):
    assert {p: len(v) for p, v in damaged["case_one"].items()} == {"Y": 2, "A": 1, "B": 0}
    assert damaged["case_one"]["Y"] == [(720, 840), (1200, 840)]
    bad = access.problems(damaged, {})
    assert "case_one pin A: 1 Via1 access point on the grid, below 2" in bad
    assert "case_one pin B: 0 Via1 access points on the grid, below 2" in bad
    assert not [b for b in bad if b.startswith("case_one pin Y")]


def test_other_metal2_takes_an_access_point(damaged):
    assert damaged["case_m2"]["Y"] == [(720, 840)]
    assert "case_m2 pin Y: 1 Via1 access point on the grid, below 2" in access.problems(damaged, {})


def test_a_listed_pin_passes_at_its_count_only(damaged):
    listed = {("case_one", "A"): 1, ("case_one", "B"): 0, ("case_m2", "Y"): 1}
    assert access.problems(damaged, listed) == []
    assert access.problems(damaged, {**listed, ("case_one", "B"): 1}) == [
        "case_one pin B: 0 Via1 access points on the grid, below 2 (listed with 1)"]
    assert access.problems(damaged, {**listed, ("case_one", "A"): 0}) == [
        "case_one pin A: 1 access points, listed with 0: update SHORT"]


def test_a_lef_without_the_grid_is_refused():
    text = "\n".join(l for l in (CASES / "short.lef").read_text().splitlines() if not l.startswith("#"))
    with pytest.raises(ValueError, match="tracks"):
        access.count_text(text)
