"""Lab 5: the configured routing cells (cfgmux2_x1, cfgmux4_x1, sbtbuf_x2) in their views
and in OpenSTA, the lab in the grader (stub, solution, the student faults the lab
promises to catch), the lab 5 report and its unmet targets."""
import re
import runpy
from concurrent.futures import ThreadPoolExecutor

import pytest

from lessonfab.build import BUILD, ROOT
from lessonfab.cells import REGISTRY
from lessonfab.grade.__main__ import grade
from lessonfab.grade.stub import make_stub
from lessonfab.report import lab5 as report
from lessonfab.verify import viewcheck

from test_grade import failed, library_digest
from test_grade_labs import polygons

LIB = ROOT / "lib" / "lessonfab_typ_1p20V_25C.lib"
CASES = ROOT / "tests" / "cases" / "lab5"
LAB5 = [n for n, s in REGISTRY.items() if s.lab == 5]
# the lab's configured routing cells (the logic and drive cells of lab 5 are for synthesis)
ROUTING = [n for n in LAB5 if REGISTRY[n].configured]
REPORTED = report.cells()   # the cells reports/lab5.md sets beside their kit peers
CONFIGURED = [n for n, s in REGISTRY.items() if s.static]

# (case file, the check that must fail, words its message must hold)
FAULTS = [
    ("swapped_s_a0.py", "LVS against the lab's CDL", "do not match"),
    ("swapped_s_a0.py", "function after extraction (typ)", "differ"),
    ("pmos_wrong_polarity.py", "LVS against the lab's CDL", "do not match"),
    ("no_output_stage.py", "LVS against the lab's CDL", "do not match"),
]


def cell_block(text: str, cell: str) -> str:
    return re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", text, re.S).group(1)


def pin_block(cell_text: str, pin: str) -> str:
    return re.search(rf"pin \({pin}\) \{{(.*?)\n    \}}", cell_text, re.S).group(1)


# --- the cells in the committed Liberty -------------------------------------------------

@pytest.mark.parametrize("name", ROUTING)
def test_configured_cells_are_dont_use(name):
    assert "dont_use : true;" in cell_block(LIB.read_text(), name)


@pytest.mark.parametrize("name", CONFIGURED)
def test_select_pins_have_capacitance_and_no_arcs(name):
    spec, body = REGISTRY[name], cell_block(LIB.read_text(), name)
    out = pin_block(body, spec.outputs[0][0])
    related = set(re.findall(r'related_pin : "(\w+)"', out))
    assert related == set(spec.inputs) - set(spec.static), related
    for p in spec.static:
        cap = float(re.search(r"\bcapacitance : ([\d.e-]+);", pin_block(body, p)).group(1))
        assert 1e-4 < cap < 0.02, (p, cap)          # a measured gate load, in pF


def test_three_state_output_has_enable_and_disable_arcs():
    out = pin_block(cell_block(LIB.read_text(), "sbtbuf_x2"), "Z")
    assert 'three_state : "!EN";' in out
    types = re.findall(r"timing_type : (\w+);", out)
    assert sorted(types) == ["combinational", "three_state_disable", "three_state_enable"], types


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_opensta_times_the_three_state_arcs_in_the_main_job(manifest, corner):
    v = manifest["views"][f"sta_tristate_sbtbuf_x2_{corner}"]
    assert v["ok"] is True, v["detail"]


def test_opensta_check_fails_without_the_disable_arc(tmp_path):
    text = LIB.read_text()
    body = cell_block(text, "sbtbuf_x2")
    cut = re.sub(r"\n      timing \(\) \{\n        related_pin : \"EN\";\n        timing_sense : \w+;\n"
                 r"        timing_type : three_state_disable;.*?\n      \}", "", body, flags=re.S)
    assert cut != body
    bad = tmp_path / "no_disable.lib"
    bad.write_text(text.replace(body, cut))
    assert viewcheck.sta_times_tristate(LIB, "sbtbuf_x2", "A", "EN", "Z")["ok"] is True
    assert viewcheck.sta_times_tristate(bad, "sbtbuf_x2", "A", "EN", "Z")["ok"] is False


# --- the lab in the grader --------------------------------------------------------------

def test_stub_is_generated_from_the_solution():
    d = ROOT / "labs" / "lab5"
    assert (d / "stub.py").read_text() == make_stub((d / "solution.py").read_text())


def test_solution_draws_the_library_cell():
    drawn = runpy.run_path(str(ROOT / "labs" / "lab5" / "solution.py"))["cfgmux2_x1"]().to_gdstk()
    assert polygons(drawn) == polygons(REGISTRY["cfgmux2_x1"].make().to_gdstk())


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    """The stub and every fault case graded once, side by side."""
    jobs = {"stub": ROOT / "labs" / "lab5" / "stub.py"}
    jobs.update({case: CASES / case for case, _, _ in FAULTS})
    before = library_digest()
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(grade, "lab5", path, tmp_path_factory.mktemp("lab5")) for k, path in jobs.items()}
        reps = {k: f.result() for k, f in futs.items()}
    return reps, before, library_digest()


def test_stub_fails_clearly(graded):
    rep = graded[0]["stub"]
    assert not rep.passed and "NotImplementedError" in failed(rep)["generator runs"]


@pytest.mark.parametrize("case, check, words", FAULTS)
def test_student_fault_fails_on_the_right_check(graded, case, check, words):
    rep = graded[0][case]
    f = failed(rep)
    assert not rep.passed and check in f, f
    assert words in f[check] and "\n" not in f[check], f[check]


def test_faults_are_drawn_clean(graded):
    """Each fault is a circuit fault, not a broken drawing: DRC between taps passes."""
    for case, _, _ in FAULTS:
        assert "DRC between taps" not in failed(graded[0][case]), (case, failed(graded[0][case]))


def test_grading_left_the_library_unchanged(graded):
    _, before, after = graded
    assert before == after


# --- the report and its targets ---------------------------------------------------------

def test_report_lists_every_lab5_cell_beside_its_peer(manifest):
    text = (ROOT / "reports" / "lab5.md").read_text()
    for n in REPORTED:
        assert re.search(rf"^\| {n} \| {REGISTRY[n].kit_peer} \|", text, re.M), n


def test_kit_measurements_are_cached_per_kit_version(manifest):
    key = report.kit_key()
    for n in REPORTED:
        for c in report.REPORT_CORNERS:
            pin = report.ours(n, c)["pin"]
            assert (BUILD / "kit" / "lab5" / key / f"{REGISTRY[n].kit_peer}_{c}_{pin}.json").exists()


def test_unmet_rows_come_from_measurements(manifest):
    rows = {t.figure: t for t in report.targets()}
    area = rows["cfgmux4_x1 area / sg13g2_mux4_1"]
    assert area.met == (report.area("cfgmux4_x1") <= 0.5 * report.area("sg13g2_mux4_1"))
    unmet = (ROOT / "reports" / "unmet.md").read_text()
    for t in rows.values():
        assert (t.figure in unmet) != t.met, t


# --- the drawing features the lab 5 cells rest on (draw/grid.py) -------------------------

@pytest.mark.parametrize("name", LAB5)
def test_poly_and_metal1_of_two_nets_keep_their_spacing(name):
    import itertools
    from lessonfab import layers as L
    from lessonfab.rules import rule
    c = REGISTRY[name].make()
    for layer, r in ((L.GATPOLY, "Gat_b"), (L.METAL1, "M1_b")):
        shapes = [(s, n) for l, s, n in c.shapes if l == layer]
        bad = [(a, b) for (a, na), (b, nb) in itertools.combinations(shapes, 2) if na != nb and a.gap(b) < rule(r)]
        assert bad == [], (layer.name, bad[:3])


def test_a_bar_across_another_nets_full_gate_is_refused():
    from lessonfab.draw.grid import Split, build_grid
    from lessonfab.draw.stack import Diff, Gate, Island, LayoutError
    isl = Island(400, 400, [Diff("a", "a"), Split("s", "t"), Diff("m", "m"), Gate("g"), Diff("b", "b"),
                            Split("t", "s"), Diff("c", "c")])
    with pytest.raises(LayoutError, match="bar s comes within Gat.b of g"):
        build_grid("x", [isl], [], bars=("s",))


def test_rails_of_two_nets_that_meet_on_one_band_are_refused():
    from lessonfab.draw.grid import Space, Split, build_grid
    from lessonfab.draw.stack import Diff, Island, LayoutError
    left = Island(400, 400, [Diff("a", "a"), Split("s", "t"), Diff("m", "m")])
    right = Island(400, 400, [Diff("b", "b"), Split("u", "v"), Diff("c", "c")])
    build_grid("x", [left, Space(), right], [], rails=(("s", "u"), None))      # apart: legal
    with pytest.raises(LayoutError, match="meet on one band"):   # each reaching into the Space: they meet
        build_grid("x", [left, Space(), right], [], rails=(("s", "u"), None), rail_reach=True)
