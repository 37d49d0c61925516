"""Labs 2 and 3 in the grader: the stubs come from the solutions, the solutions draw the
library's own cells and pass (graded in the main job, which also times them), the stubs
fail clearly, and the student faults the labs promise to catch fail on the right check
with a one-line message, leaving the library unchanged."""
import runpy
from concurrent.futures import ThreadPoolExecutor

import pytest

from lessonfab.cells import REGISTRY
from lessonfab.grade.__main__ import grade
from lessonfab.grade.labs import LABS
from lessonfab.grade.stub import make_stub

from test_grade import failed, library_digest

from lessonfab.build import ROOT

LABS_SEQ = ("lab2", "lab3")
CASES = ROOT / "tests" / "cases"

# (lab, case file, the check that must fail, words its message must hold)
FAULTS = [
    ("lab2", "lab2/floating_keeper.py", "LVS against the lab's CDL", "do not match"),
    ("lab3", "lab3/swapped_d_clk.py", "LVS against the lab's CDL", "do not match"),
    ("lab3", "lab3/swapped_d_clk.py", "captures after extraction (typ)", "wrong samples"),
    ("lab3", "lab3/floating_keeper.py", "LVS against the lab's CDL", "do not match"),
    ("lab3", "lab3/rule_edited.py", "rule table as the deck", "Cnt.f (Cnt_f): table 100, deck 110"),
    ("lab3", "lab3/keeper_wire_short.py", "LVS against the lab's CDL", "do not match"),
    ("lab3", "lab3/narrow_n8.py", "N5 and N8 at least 1.5x N2 (layout)", "N8 330 nm (1.00x)"),
]
HAND_DRAWN = {"lab2": "m", "lab3": "QB"}


def polygons(cell):
    return sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist()))) for p in cell.polygons)


@pytest.mark.parametrize("lab", LABS_SEQ)
def test_stub_is_generated_from_the_solution(lab):
    d = ROOT / "labs" / lab
    assert (d / "stub.py").read_text() == make_stub((d / "solution.py").read_text())


@pytest.mark.parametrize("lab", LABS_SEQ)
def test_solution_plans_the_library_cells_devices(lab):
    """Same islands (Activ) as the library's cell; the student's net drawn by hand, the
    rest routed around it."""
    cell = LABS[lab].cell
    drawn = runpy.run_path(str(ROOT / "labs" / lab / "solution.py"))[cell]()
    activ = lambda c: [p for p in polygons(c.to_gdstk()) if p[:2] == (1, 0)]
    assert activ(drawn) == activ(REGISTRY[cell].make())
    assert drawn.routes[HAND_DRAWN[lab]]


@pytest.mark.parametrize("lab", sorted(LABS))
def test_reference_solution_passed_in_the_main_job(manifest, lab):
    g = manifest["grading"][lab]
    assert g["passed"], g["failed"]


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    """Every stub and fault case graded once, side by side (each grade is one process tree)."""
    jobs = {(lab, "stub"): ROOT / "labs" / lab / "stub.py" for lab in LABS_SEQ}
    jobs.update({(lab, case): CASES / case for lab, case, _, _ in FAULTS})
    before = library_digest()
    with ThreadPoolExecutor(len(jobs)) as ex:
        futs = {k: ex.submit(grade, k[0], path, tmp_path_factory.mktemp(k[0])) for k, path in jobs.items()}
        reps = {k: f.result() for k, f in futs.items()}
    return reps, before, library_digest()


@pytest.mark.parametrize("lab", LABS_SEQ)
def test_stub_fails_clearly(graded, lab):
    rep = graded[0][(lab, "stub")]
    assert not rep.passed and "NotImplementedError" in failed(rep)["generator runs"]


@pytest.mark.parametrize("lab, case, check, words", FAULTS)
def test_student_fault_fails_on_the_right_check(graded, lab, case, check, words):
    rep = graded[0][(lab, case)]
    f = failed(rep)
    assert not rep.passed and check in f, f
    assert words in f[check] and "\n" not in f[check], f[check]


def test_grading_left_the_library_unchanged(graded):
    _, before, after = graded
    assert before == after
