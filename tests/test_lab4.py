"""Lab 4 (issue 13): cfglat_x1 in the library, its Liberty latch group and the tools that
read it, the two configuration chains (DRC, LVS, extracted simulation, clock stopped),
reports/lab4.md and its unmet targets, and the lab's grader with its fault cases."""
import re
import runpy
from concurrent.futures import ThreadPoolExecutor

import pytest

from lessonfab.build import BUILD, ROOT
from lessonfab.cells import REGISTRY
from lessonfab.chain import netlist as chain_netlist
from lessonfab.chain.plan import CHAINS
from lessonfab.char.corners import CORNERS
from lessonfab.flow import signoff
from lessonfab.grade.__main__ import grade
from lessonfab.grade.labs import LABS
from lessonfab.grade.stub import make_stub
from lessonfab.views import liberty

from test_grade import failed, library_digest

CELL = "cfglat_x1"
CASES = ROOT / "tests" / "cases"


def cell_entry(manifest):
    (c,) = [c for c in manifest["cells"] if c["name"] == CELL]
    return c


def test_cfglat_clean_and_working_after_extraction(manifest):
    c = cell_entry(manifest)
    assert c["checks"]["drc"]["errors"] == 0, c["checks"]["drc"]
    assert c["checks"]["lvs"]["match"], c["checks"]["lvs"]
    for corner in CORNERS:
        assert c["checks"][f"func_{corner}"]["ok"], c["checks"][f"func_{corner}"]["detail"]


def test_cfglat_in_the_abutment_array(manifest):
    rows = manifest["abutment_array"]
    assert manifest["abutment_array"]["checks"]["drc"]["errors"] == 0
    assert CELL in REGISTRY and rows["rows"] >= 3


@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_latch_group_and_arcs(manifest, corner):
    text = liberty.lib_path(ROOT, corner).read_text()
    m = re.search(rf"cell \({CELL}\) \{{(.*?)\n  \}}", text, re.S)
    assert m, f"no {CELL} in the committed {corner} Liberty"
    body = m.group(1)
    assert re.search(r'latch \(IQ, IQN\) \{\s*enable : "WE";\s*data_in : "D";', body)
    for out in ("Q", "QN"):
        pin = re.search(rf"pin \({out}\) \{{(.*?)\n    \}}", body, re.S).group(1)
        assert 'related_pin : "D"' in pin and 'related_pin : "WE"' in pin, out
        assert "timing_type : rising_edge" in pin and "timing_type : combinational" in pin
    d = re.search(r"pin \(D\) \{(.*?)\n    \}", body, re.S).group(1)
    assert "timing_type : setup_falling" in d and "timing_type : hold_falling" in d
    we = re.search(r"pin \(WE\) \{(.*?)\n    \}", body, re.S).group(1)
    mpw = re.search(r'min_pulse_width;.*?values \("([^"]+)"\)', we, re.S)
    assert mpw and all(float(x) > 0 for x in mpw.group(1).split(",")), we
    assert "capacitance" in we
    whens = re.findall(r'when : "([^"]+)"', body)
    assert len(whens) == 6 and "!D&!WE&Q" in whens, whens


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_opensta_times_a_latch_path(manifest, corner):
    v = manifest["views"][f"sta_latch_{CELL}_{corner}"]
    assert v["ok"], v["detail"]


def test_yosys_maps_a_latch(manifest):
    v = manifest["views"][f"yosys_latch_{CELL}"]
    assert v["ok"], v["detail"]


@pytest.mark.parametrize("kind", list(CHAINS))
def test_chain_drc_and_lvs(manifest, kind):
    ch = manifest["chains"][kind]
    assert ch["drc"]["errors"] == 0, ch["drc"]
    assert ch["lvs"]["match"], ch["lvs"]


def test_chain_lvs_catches_a_wrong_connection(manifest, tmp_path):
    """Two chain nets exchanged at one latch in the schematic: the kit's LVS must fail."""
    ch = CHAINS["tgff"]
    d = BUILD / "chain" / "tgff" / "lvs"
    text = (d / f"{ch.name}_flat.cdl").read_text()
    bad = re.sub(r"^(ML3_NT .*?) S4 ", r"\1 S5 ", text, count=1, flags=re.M)
    assert bad != text
    (tmp_path / "bad.cdl").write_text(bad)
    assert not signoff.lvs(d / f"{ch.name}.gds", tmp_path / "bad.cdl", ch.name, tmp_path / "lvs").match


def test_chain_schematic_comes_from_the_cell_cdl():
    text = chain_netlist.hierarchical(CHAINS["tgff"])
    for n in ("tgff_x1", CELL, "tap"):
        assert REGISTRY[n].cdl.read_text().strip() in text
    assert len(re.findall(rf"^XL\d+ .* {CELL}$", text, re.M)) == CHAINS["tgff"].bits


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_tgff_chain_loads_and_writes_every_latch(manifest, corner):
    r = manifest["chains"]["tgff"][corner]
    assert r["ok"], r["wrong"]
    assert r["load_pj"]["VDD"] > 0 and r["write_pj"]["VDD"] > 0


def test_clock_stop_measured_on_both_chains(manifest):
    for kind in CHAINS:
        r = manifest["chains"][kind]["stop"]
        assert r["hold_s"] == 1e-3 and r["corner"] == "slow"
        for lv in ("high", "low"):
            assert r[lv]["samples"] and r[lv]["samples"][-1]["t_s"] > 0.99e-3
    tg = manifest["chains"]["tgff"]["stop"]
    assert all(tg[lv]["chain_wrong_at_end"] == 0 and tg[lv]["latches_wrong_at_end"] == 0 for lv in ("high", "low"))


def test_lab4_report(manifest):
    text = (ROOT / "reports" / "lab4.md").read_text()
    for words in ("sg13g2_dlhq_1", "sg13g2_dllrq_1", "Area per configuration bit", "The clock stopped",
                  "cfgchain_tgff", "cfgchain_tspc", "energy to load", "static current nA"):
        assert words in text, words


def test_kit_latch_measurements_cached_by_hash(manifest):
    from lessonfab.report.lab4 import KIT, _kit_key
    for dut in KIT:
        for corner in ("typ", "slow"):
            assert (BUILD / "kit" / dut / f"lab4_{corner}_{_kit_key(dut)}.json").exists()


def test_unmet_lists_lab4_targets(manifest):
    from lessonfab.report import lab4
    figs = {t.figure: t for t in lab4.targets()}
    area = figs["cfglat_x1 area / sg13g2_dlhq_1"]
    assert area.measured.startswith(f"{REGISTRY[CELL].make().width * 3360 / 1e6 / 30.8448:.2f}x")
    assert any("cfgchain_tspc" in f for f in figs)


# --- the lab's grader ---------------------------------------------------------------

FAULTS = [
    ("we_d_swapped.py", "LVS against the lab's CDL", "do not match"),
    ("we_d_swapped.py", "function after extraction (typ)", "differ"),
    ("floating_keeper.py", "LVS against the lab's CDL", "do not match"),
    ("qn_missing.py", "cfglat_x1: pins labelled on the grid", "no label QN"),
    ("strong_keeper.py", "writes against the keeper (slow)", "does not write"),
]


def test_stub_is_generated_from_the_solution():
    d = ROOT / "labs" / "lab4"
    assert (d / "stub.py").read_text() == make_stub((d / "solution.py").read_text())


def test_solution_draws_the_library_cell():
    from test_grade_labs import polygons
    drawn = runpy.run_path(str(ROOT / "labs" / "lab4" / "solution.py"))[CELL]().to_gdstk()
    assert polygons(drawn) == polygons(REGISTRY[CELL].make().to_gdstk())


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    jobs = {"stub": ROOT / "labs" / "lab4" / "stub.py"}
    jobs.update({case: CASES / "lab4" / case for case, _, _ in FAULTS})
    before = library_digest()
    with ThreadPoolExecutor(len(jobs)) as ex:
        futs = {k: ex.submit(grade, "lab4", path, tmp_path_factory.mktemp("lab4")) for k, path in jobs.items()}
        reps = {k: f.result() for k, f in futs.items()}
    return reps, before, library_digest()


def test_reference_solution_graded_in_time(manifest):
    g = manifest["grading"]["lab4"]
    assert g["passed"], g["failed"]
    assert g["seconds"] < 180, g


def test_stub_fails_clearly(graded):
    rep = graded[0]["stub"]
    assert not rep.passed and "NotImplementedError" in failed(rep)["generator runs"]


@pytest.mark.parametrize("case, check, words", FAULTS)
def test_fault_fails_on_the_right_check(graded, case, check, words):
    rep = graded[0][case]
    f = failed(rep)
    assert not rep.passed and check in f, f
    assert words in f[check] and "\n" not in f[check], f[check]


def test_grading_left_the_library_unchanged(graded):
    _, before, after = graded
    assert before == after


def test_lab4_is_a_lab():
    assert LABS["lab4"].cell == CELL
