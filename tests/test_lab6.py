"""Lab 6 (issue 16), CI's share: flow B of the fabric tile to sign-off (kit DRC 0, kit
LVS match, its synthesised and routed netlists through the tile's testbench, STA and
power), and both syntheses of ORFS's gcd (each synthesised netlist through gcd's
testbench). One run per session, `python -m lessonfab.flow.lab6 --ci`, in build/lab6/ci
(the full run's build/lab6 and reports/lab6.md are `make lab6`'s and stay untouched);
LESSONFAB_REBUILD=0 reuses build/lab6/ci/result.json. Its wall and CPU time are in that
file's "run" and in build/cost/lab6_ci.json.

The negative cases are cheap: a netlist made wrong by one cell or one wire is caught by
the same testbench (Icarus, seconds), and a schematic with one device width changed is
caught by the kit's LVS on the tile."""
import json
import os
import re

import pytest

from lessonfab.cells import REGISTRY
from lessonfab.flow import lab6, lab6report, platform, signoff
from lessonfab.flow.orfs import design_dirs

RESULT = lab6.CI_WORK / "result.json"


@pytest.fixture(scope="session")
def ci():
    if os.environ.get("LESSONFAB_REBUILD", "1") == "1" or not RESULT.exists():
        if RESULT.exists():
            RESULT.unlink()          # a run that stops early must not leave an old result here
        lab6.main(["--ci"])
    assert RESULT.exists(), "lab6 --ci stopped before its results (its output above names the stage and log)"
    return json.loads(RESULT.read_text())


@pytest.fixture(scope="session")
def designs():
    return {d.name: d for d in lab6.designs()}


def results_dir(design: str, flow: str):
    return design_dirs(lab6.CI_WORK / design / flow, lab6.FLOWS[flow], design)["results"]


# --- without the flows ---------------------------------------------------------------

def test_design_folders_load(designs):
    assert set(designs) >= {"tile", "gcd"}
    assert designs["gcd"].verilog == [platform.flow_home() / "designs" / "src" / "gcd" / "gcd.v"]
    assert designs["tile"].lf_wrappers and designs["tile"].kit_wrappers != designs["tile"].lf_wrappers


def test_a_design_folder_without_design_json_is_named(tmp_path):
    with pytest.raises(lab6.Failed, match="design.json: missing"):
        lab6.load(tmp_path)


def test_flow_b_maps_onto_static_flip_flops_only(tmp_path, designs):
    """The flip-flops a synthesised design must not get: dont_use in our Liberty (they
    lose a state) or held to their own clock limits; the static ones stay usable."""
    bad = lab6.non_static_flip_flops()
    seq = [n for n, s in REGISTRY.items() if s.kind == "seq"]
    assert "tgff_x1" not in bad and "tgffr_x1" not in bad
    assert set(bad) >= {n for n in seq if REGISTRY[n].max_clk_slew_ns is not None}
    assert "tspc15_x1" in bad and set(bad) <= set(seq)
    cfg = lab6.config(designs["gcd"], "B", tmp_path).read_text()
    assert f"export DONT_USE_CELLS = {' '.join(bad)}\n" in cfg
    # the platform adds its tap and fill cells to the design's list rather than replacing it
    assert re.search(r"^export DONT_USE_CELLS \+= ", platform.config_mk(), re.M)


def test_unmet_rows_are_not_measured_without_a_run(tmp_path, monkeypatch):
    from lessonfab.report import unmet
    assert "lessonfab.flow.lab6report" in unmet.PROVIDERS
    monkeypatch.setattr(lab6report, "RESULT", tmp_path / "none.json")
    rows = lab6report.targets()
    assert {r.figure.split(":")[0] for r in rows} >= {"lab 6 tile", "lab 6 gcd"}
    assert all(not r.met and r.measured.startswith("not measured") for r in rows)


def test_ratio_goal_is_met_only_at_or_below_it():
    def run(area, power):
        return {"period_ns": 4.0, "route": {"cell_area_um2": area}, "power": {"total_w": power}}
    assert lab6report.ratios(run(100.0, 1e-3), run(65.0, 0.61e-3)) == pytest.approx((0.65, 0.61))
    assert lab6report.verdict(0.66, lab6report.GOAL_AREA) == "above"
    assert lab6report.verdict(None, lab6report.GOAL_AREA) == "not measured"


# --- CI's share, measured ------------------------------------------------------------

def test_ci_share_ran_the_stated_flows(ci):
    assert ci["run"]["ci"] and ci["run"]["wall_s"] > 0 and ci["run"]["cpu_s"] > 0
    assert ci["tile/B"]["full"] and "tile/A" not in ci
    assert not ci["gcd/A"]["full"] and not ci["gcd/B"]["full"]
    print(f"lab6 --ci: {ci['run']['wall_s']:.0f} s wall, {ci['run']['cpu_s']:.0f} s CPU on {ci['run']['cores']} cores")


@pytest.mark.parametrize("design", ["tile", "gcd"])
def test_rtl_passes_its_testbench(ci, design):
    assert ci[f"{design}/rtl"]["sim"]["ok"], ci[f"{design}/rtl"]["sim"]


def test_tile_flow_b_netlists_pass_the_testbench(ci):
    b = ci["tile/B"]
    assert b["synth"]["sim"]["ok"], b["synth"]["sim"]
    assert b["route"]["sim"]["ok"], b["route"]["sim"]


def test_tile_flow_b_drc_clean(ci):
    assert ci["tile/B"]["drc"]["errors"] == 0, ci["tile/B"]["drc"]


def test_tile_flow_b_lvs_match(ci):
    assert ci["tile/B"]["lvs"]["match"], ci["tile/B"]["lvs"]


def test_tile_flow_b_router_drc_clean(ci):
    assert ci["tile/B"]["route"]["route_drc_errors"] == 0


def test_tile_flow_b_uses_our_configuration_cells(ci):
    """Every configuration bit in a cfglat_x1, the input muxes in cfgmux4_x1, the output
    select in cfgmux2_x1, the switch box in sbtbuf_x2, registers on a static flip-flop."""
    cells = ci["tile/B"]["route"]["logic_cells"]
    assert set(cells) <= set(REGISTRY), cells
    assert cells.get("cfglat_x1") == 26 and cells.get("cfgmux4_x1") == 4
    assert cells.get("cfgmux2_x1") == 1 and cells.get("sbtbuf_x2") == 1
    assert cells.get("tgff_x1") == 27 and not set(cells) & set(lab6.non_static_flip_flops())
    assert ci["tile/B"]["route"]["taps"] > 0


def test_tile_flow_b_timed_and_its_power_from_the_vcd(ci):
    b = ci["tile/B"]
    for c in ("typ", "slow"):
        s = b["sta"][c]
        assert s["unmapped"] == 0 and s["errors"] == [], s
        # the only endpoints without a clock are the latches' D (a configuration write)
        assert all(u.endswith(".lat/D") for u in s["unconstrained_endpoints"]), s["unconstrained_endpoints"]
    p = b["power"]
    assert p["total_w"] > 0 and p["annotated_pins"] > 0 and p["unannotated_pins"] == 0, p
    assert p["total_w"] == pytest.approx(p["internal_w"] + p["switching_w"] + p["leakage_w"], rel=1e-3)


@pytest.mark.parametrize("flow", ["A", "B"])
def test_gcd_synthesis_passes_the_testbench(ci, flow):
    r = ci[f"gcd/{flow}"]
    assert r["synth"]["sim"]["ok"], r["synth"]["sim"]
    cells = r["synth"]["cells"]
    if flow == "A":
        assert all(m.startswith("sg13g2_") for m in cells) and cells.get("sg13g2_dfrbpq_1", 0) >= 32, cells
    else:
        assert set(cells) <= set(REGISTRY) and cells.get("tgff_x1", 0) >= 32, cells
        assert not set(cells) & set(lab6.non_static_flip_flops())


def test_ci_report_has_the_tile_table_with_power(ci):
    text = (lab6.CI_WORK / "lab6.md").read_text()
    assert "CI's share" in text and "## tile: clock 4.0 ns" in text
    tile = text.split("## tile: clock", 1)[1]
    row = next(l for l in tile.splitlines() if l.startswith("| **power, total uW (typ)**"))
    assert re.search(r"\| - \| [\d.]+ \| - \|$", row), row      # flow B measured, flow A not run in CI


# --- the checks can fail -------------------------------------------------------------

def test_gcd_testbench_catches_one_wrong_gate(ci, designs, tmp_path):
    """gcd's synthesised flow B netlist with one nand2_x1 made a nor2_x1 fails the bench."""
    v = (results_dir("gcd", "B") / "1_2_yosys.v").read_text()
    bad = re.sub(r"^(\s*)nand2_x1(\s)", r"\1nor2_x1\2", v, count=1, flags=re.M)
    assert bad != v
    (tmp_path / "bad.v").write_text(bad)
    r = lab6.simulate(designs["gcd"], [tmp_path / "bad.v"] + lab6.models("B"), tmp_path, "bad", True)
    assert not r["ok"] and r["detail"].startswith("FAILED"), r


def test_tile_testbench_catches_two_swapped_configuration_bits(ci, designs, tmp_path):
    """The tile's routed flow B netlist with two LUT configuration latches' outputs swapped
    (their Q nets exchanged) fails the bench."""
    v = (results_dir("tile", "B") / "6_final.v").read_text()
    q = [m for m in re.finditer(r"cfglat_x1\s+(\S+)\s*\((.*?)\);", v, re.S)]
    qs = []
    for m in q:
        net = re.search(r"\.Q\(([^()]*)\)", m.group(2))
        qs.append((m.start(2) + net.start(1), m.start(2) + net.end(1), net.group(1)))
    # the latches of truth-table bits 0 and 1 (their instance names carry the bit)
    pick = [i for i, m in enumerate(q) if re.search(r"bit_\\?\[(0|1)\]", m.group(1))]
    assert len(pick) == 2, [m.group(1) for m in q]
    (s0, e0, n0), (s1, e1, n1) = qs[pick[0]], qs[pick[1]]
    assert n0 != n1
    lo, hi = sorted([(s0, e0, n1), (s1, e1, n0)])
    bad = v[:lo[0]] + lo[2] + v[lo[1]:hi[0]] + hi[2] + v[hi[1]:]
    (tmp_path / "bad.v").write_text(bad)
    r = lab6.simulate(designs["tile"], [tmp_path / "bad.v"] + lab6.models("B"), tmp_path, "bad", True)
    assert not r["ok"] and r["detail"].startswith("FAILED"), r


def test_tile_lvs_catches_a_wrong_device(ci, tmp_path):
    flat = lab6.CI_WORK / "tile" / "B" / "signoff" / "tile_flat.cdl"
    text = flat.read_text()
    bad = re.sub(r"w=740\.00n", "w=700.00n", text, count=1)
    assert bad != text
    (tmp_path / "bad.cdl").write_text(bad)
    gds = results_dir("tile", "B") / "6_final.gds"
    assert not signoff.lvs(gds, tmp_path / "bad.cdl", "tile", tmp_path / "lvs").match
