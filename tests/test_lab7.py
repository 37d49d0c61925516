"""Lab 7 (issue 17): tspc15_x1's storage stage sized for a yield at slow. The stub comes
from the solution; the declared widths make the lab's schematic; a keeper 1.4x the
reference's passes every nominal check but fails the Monte Carlo yield; a drawing that
differs from its declaration fails LVS. The reference solution is graded in the main job
(tests/test_grade_labs.py, test_reference_solution_passed_in_the_main_job)."""
import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from lessonfab.build import ROOT
from lessonfab.grade import keeper
from lessonfab.grade.__main__ import grade
from lessonfab.grade.stub import make_stub

from test_grade import failed, library_digest

CASES = ROOT / "tests" / "cases" / "lab7"


def test_stub_is_generated_from_the_solution():
    d = ROOT / "labs" / "lab7"
    assert (d / "stub.py").read_text() == make_stub((d / "solution.py").read_text())


def test_declared_widths_make_the_schematic(tmp_path):
    class G:
        out = tmp_path
    with pytest.raises(ValueError, match="no sizes.json"):
        keeper.schematic(G)
    for bad in ({"wn": 460}, {"wn": 460, "wp": 333}, {"wn": 460, "wp": 100}, {"wn": 460, "wp": "330"}):
        (tmp_path / "sizes.json").write_text(json.dumps(bad))
        with pytest.raises(ValueError, match="sizes.json"):
            keeper.schematic(G)
    (tmp_path / "sizes.json").write_text(json.dumps({"wn": 400, "wp": 560}))
    text = keeper.schematic(G)
    for names, w in ((keeper.SIZED["wp"], "560.00n"), (keeper.SIZED["wn"], "400.00n")):
        for n in names:
            assert f"w={w}" in next(l for l in text.splitlines() if l.startswith(n + " "))
    assert "MP6 Q X k6 VDD sg13_lv_pmos m=1 w=800.00n" in text          # the rest as drawn in the CDL


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    before = library_digest()
    cases = ("strong_keeper.py", "undeclared_width.py")
    with ThreadPoolExecutor(len(cases)) as ex:
        reps = dict(zip(cases, ex.map(lambda c: grade("lab7", CASES / c, tmp_path_factory.mktemp("lab7")), cases)))
    return reps, before, library_digest()


def test_a_keeper_too_strong_fails_only_the_monte_carlo_yield(graded):
    rep = graded[0]["strong_keeper.py"]
    f = failed(rep)
    assert list(f) == ["Monte Carlo: clock-to-Q at 3 sigma (slow)"], f
    assert "mean + 3 sigma" in f["Monte Carlo: clock-to-Q at 3 sigma (slow)"]


def test_a_drawing_unlike_its_declaration_fails_lvs(graded):
    f = failed(graded[0]["undeclared_width.py"])
    assert "do not match" in f["LVS against the lab's CDL"]


def test_grading_left_the_library_unchanged(graded):
    assert graded[1] == graded[2]
