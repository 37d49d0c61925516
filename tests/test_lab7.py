"""Lab 7 (issue 17): tspc15_x1's keeper island sized for a yield at slow. The stub comes
from the solution; the declared widths make the lab's schematic; a keeper PMOS 1.18x the
reference's (390 nm) passes every nominal check but fails the Monte Carlo clock-to-Q at
3 sigma (Q's rise, slowed by P8 holding QB up against N8); a drawing that differs from its
declaration fails LVS. The reference solution is graded in the main job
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
    line = lambda n: next(l for l in text.splitlines() if l.startswith(n + " "))
    # every keeper device at fingers x its declared width (N5 two fingers of wn: one device of 2x wn)
    want = {"MN7": "400.00n", "MN6": "400.00n", "MN5": "800.00n",
            **{n: "560.00n" for n in ("MP3", "MP4", "MP6", "MP7", "MP5", "MP8")}}
    assert {n for names in keeper.SIZED.values() for n in names} == set(want)
    for n, w in want.items():
        assert f" w={w} " in line(n), line(n)
    # the rest as drawn in the CDL: N8 (two fingers on the pass island, not the student's) and P9
    assert line("MN8") == "MN8 QB CLK X VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1"
    assert line("MP9") == "MP9 Q QB VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1"


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    before = library_digest()
    cases = ("strong_keeper.py", "undeclared_width.py")
    # one after the other: each grading's Monte Carlo already runs three ngspice side by side
    # (CI has 2 cores)
    with ThreadPoolExecutor(1) as ex:
        reps = dict(zip(cases, ex.map(lambda c: grade("lab7", CASES / c, tmp_path_factory.mktemp("lab7")), cases)))
    return reps, before, library_digest()


def test_a_keeper_too_strong_fails_only_the_monte_carlo_yield(graded):
    rep = graded[0]["strong_keeper.py"]
    f = failed(rep)
    assert list(f) == ["Monte Carlo: clock-to-Q at 3 sigma (slow)"], f
    msg = f["Monte Carlo: clock-to-Q at 3 sigma (slow)"]
    # measured: Q's rise is the one pushed out (mean 0.620 ns, mean + 3 sigma 0.767 ns vs 0.661 ns)
    assert msg.startswith("clk to q rise:") and "mean + 3 sigma" in msg and "P8" in msg, msg


def test_a_drawing_unlike_its_declaration_fails_lvs(graded):
    f = failed(graded[0]["undeclared_width.py"])
    assert "do not match" in f["LVS against the lab's CDL"]


def test_grading_left_the_library_unchanged(graded):
    assert graded[1] == graded[2]
