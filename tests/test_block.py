"""The routed block (issue 7): every row cell placed and routed by ORFS on our site,
signed off with the kit's DRC and LVS and OpenSTA; RTL and routed-netlist simulations.

The flow runs once per session (`python -m lessonfab.flow --no-stock --no-report`,
~3 min on 2 cores); LESSONFAB_REBUILD=0 reuses build/block/result.json from `make block`."""
import json
import os
import re
import shutil

import pytest

from lessonfab import template as T
from lessonfab.cells import REGISTRY
from lessonfab.flow import block, checks, design, lvsnet, platform, signoff, sim
from lessonfab.flow.orfs import design_dirs

SEQ = [n for n, s in REGISTRY.items() if s.kind == "seq"]


@pytest.fixture(scope="session")
def result():
    if os.environ.get("LESSONFAB_REBUILD", "1") == "1" or not block.RESULT.exists():
        block.main(["--no-stock", "--no-report"])
    res = json.loads(block.RESULT.read_text())
    assert "failed" not in res, res.get("failed")
    return res


@pytest.fixture(scope="session")
def results_dir(result):
    return design_dirs(block.OURS, platform.PLATFORM)["results"]


# --- without the flow -------------------------------------------------------------

def test_block_sources_are_generated_from_the_registry():
    """A newly registered cell makes these differ: regenerate with
    `.venv/bin/python -m lessonfab.flow.design` (its instances are then in the block)."""
    assert design.stale() == [], "tests/cases/block is stale for REGISTRY: run python -m lessonfab.flow.design"


def test_block_source_instantiates_every_row_cell():
    text = (design.CASE / "block.v").read_text()
    assert [n for n in design.row_cells() if not re.search(rf"^\s*lf_{n}\s", text, re.M)] == []


def test_tap_distance_is_derived_from_the_template():
    tcl = platform.tapcell_tcl()
    d = float(re.search(r"-distance (\S+)", tcl).group(1))
    # tapcell's checkerboard puts taps of one row 2 x distance apart
    assert round(2 * d * 1000) == T.TAP_PITCH


def test_missing_cell_check_names_a_missing_cell():
    text = "module block ();\n  inv_x1 u1 (.A(a), .Y(b));\nendmodule\n"
    assert "tgff_x1" in checks.missing_row_cells(text)


def test_flat_schematic_keeps_the_antenna_diode():
    cells = REGISTRY["antenna"].cdl.read_text()
    top = ".SUBCKT top n VDD VSS\nXd1 n VDD VSS antenna\n.ENDS top\n"
    flat = lvsnet.flat_netlist(top, cells, "top")
    assert [l for l in flat.splitlines() if l.startswith("D")] == \
        ["Dd1_D0 VSS n dantenna m=1 w=750.00n l=770.00n a=577.5f p=3.04u"]


def test_platform_turns_antenna_repair_on():
    mk = platform.config_mk()
    assert re.search(r"^export SKIP_ANTENNA_REPAIR = 0$", mk, re.M)
    assert re.search(r"^export SKIP_ANTENNA_REPAIR_POST_DRT = 0$", mk, re.M)
    assert int(re.search(r"^export MAX_REPAIR_ANTENNAS_ITER_GRT = (\d+)$", mk, re.M).group(1)) > 0
    assert int(re.search(r"^export MAX_REPAIR_ANTENNAS_ITER_DRT = (\d+)$", mk, re.M).group(1)) > 0
    # repair_antennas takes the LEF's CORE ANTENNACELL macro: it must be there, not dont-use for the flow
    assert platform.cells_of("antenna") and not set(platform.cells_of("antenna")) & \
        set(re.search(r"^export DONT_USE_CELLS \+= (.*)$", mk, re.M).group(1).split())


def test_flat_schematic_expands_cells_to_devices():
    cells = REGISTRY["inv_x1"].cdl.read_text() + REGISTRY["tap"].cdl.read_text()
    top = ".SUBCKT top a y VDD VSS\nXu1 a y VDD VSS inv_x1\nXt VDD VSS tap\n.ENDS top\n"
    flat = lvsnet.flat_netlist(top, cells, "top")
    devs = [l for l in flat.splitlines() if l.startswith("M")]
    assert devs == ["Mu1_N0 y a VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1",
                    "Mu1_P0 y a VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1"]


# --- measured on the routed block ----------------------------------------------------

def test_routed_netlist_uses_every_registered_row_cell(result, results_dir):
    assert checks.missing_row_cells((results_dir / "6_final.v").read_text()) == []
    assert result["missing_row_cells"] == []


def test_drc_clean(result):
    assert result["drc"]["errors"] == 0, result["drc"]


def test_lvs_match(result):
    assert result["lvs"]["match"], result["lvs"]


def test_lvs_catches_a_wrong_device(result, tmp_path):
    flat = block.OURS / "signoff" / "block_flat.cdl"
    text = flat.read_text()
    bad = re.sub(r"w=740\.00n", "w=700.00n", text, count=1)
    assert bad != text
    (tmp_path / "bad.cdl").write_text(bad)
    gds = design_dirs(block.OURS, platform.PLATFORM)["results"] / "6_final.gds"
    assert not signoff.lvs(gds, tmp_path / "bad.cdl", design.TOP, tmp_path / "lvs").match


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_positive_slack_at_the_stated_clock(result, corner):
    s = result["sta"][corner]
    assert result["clock_ns"] == block.CLOCK_NS
    assert s["setup_ws"] > 0 and s["hold_ws"] >= 0 and s["setup_tns"] == 0, s
    assert s["unmapped"] == 0 and s["unconstrained"] == [] and s["errors"] == [], s


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_clock_to_q_of_every_flip_flop_kind(result, corner):
    c2q = result["sta"][corner]["c2q_ns"]
    assert sorted(c2q) == sorted(SEQ)
    assert all(0 < v[0] <= v[1] < block.CLOCK_NS for v in c2q.values()), c2q


def test_taps_within_the_derived_pitch(result):
    t = result["taps"]
    assert t["ok"] and t["max_gap_um"] * 1000 <= T.TAP_PITCH and t["rows_end_with_taps"], t


def test_router_drc_clean(result):
    assert result["route"]["route_drc_errors"] == 0


def test_rtl_and_routed_netlist_simulations_pass(result):
    assert result["sim"]["rtl"]["ok"], result["sim"]["rtl"]
    assert result["sim"]["gate"]["ok"], result["sim"]["gate"]


def test_gate_simulation_catches_a_swapped_cell(results_dir, tmp_path):
    """An inverter replaced by a buffer in the routed netlist fails the testbench."""
    text = (results_dir / "6_final.v").read_text()
    m = re.search(r"^(\s*)inv_x1(\s+\\?u_\S+\s*\(.*?\);)", text, re.M | re.S)
    bad = text[:m.start()] + m.group(1) + "buf_x2" + m.group(2).replace(".Y(", ".X(") + text[m.end():]
    (tmp_path / "bad.v").write_text(bad)
    assert not sim.gate(tmp_path / "bad.v", tmp_path)["ok"]


def test_no_antenna_violations_after_routing(result):
    """check_antennas ran on the routed block (its ANT lines and return value read from
    the log, lessonfab/flow/antenna.py) and found nothing."""
    a = result["antenna"]
    log = open(a["log"]).read()
    assert re.search(r"\[INFO ANT-0002\] Found \d+ net violations", log) and "LESSONFAB_CHECK_ANTENNAS" in log
    assert a["nets"] == 0 and a["pins"] == 0, a
    assert a["diodes"] == result["cells_by_master"].get("antenna", 0), a


def test_antenna_check_finds_violations_when_the_ratios_are_tightened(result, results_dir, tmp_path):
    """The same check on the same routed block, with the kit's antenna ratios divided by
    1000 in a copy of the tech LEF, reports violations: the 0 above comes from a check
    that can fail."""
    from lessonfab.flow import antenna
    tech = antenna.tighten(platform.PLATFORM_DIR / "lef" / "sg13g2_tech.lef", tmp_path / "tight.lef", 1000)
    bad = antenna.run(tech, platform.PLATFORM_DIR / "lef" / "lessonfab.lef", results_dir / "6_final.def",
                      tmp_path / "ant")
    assert bad["nets"] > 0, bad
