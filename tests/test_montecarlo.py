"""The Monte Carlo bench (issue 17): samples repeat alone with their seed, sigma-Vt of a
minimum device agrees with the kit's formula, the nominal bench agrees with the
characterisation, failure counts get their exact interval, and the CI size (N_CI samples
at slow) catches a keeper left floating and a keeper too strong to be written, in damaged
copies of the extracted netlists (tests/cases/montecarlo/damage.py), while the intact
cells pass the same checks."""
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from lessonfab.build import BUILD, ROOT
from lessonfab.char import mcff, mcstats, sigmavt
from lessonfab.char.mcsearch import Search, passes, resolution
from lessonfab.char.montecarlo import N_CI

sys.path.insert(0, str(ROOT / "tests" / "cases" / "montecarlo"))
import damage  # noqa: E402

SEEDS = list(range(1, N_CI + 1))
STRONG = 2.4      # keeper width factor: the nominal device still writes, most samples do not (measured)


def net(cell):
    return (BUILD / "pex" / cell / f"{cell}_c.spice").resolve()


def test_a_sample_repeats_alone(manifest, tmp_path):
    """Seed 4 inside a run of three and alone: the same figures, to the last digit."""
    together = mcff.timing("tgff_x1", net("tgff_x1"), "typ", [3, 4, 5], tmp_path / "a", [])
    alone = mcff.timing("tgff_x1", net("tgff_x1"), "typ", [4], tmp_path / "b", [])
    assert together[4] == alone[4]
    assert together[3] != together[4]        # and the seeds draw different devices


def test_sigma_vt_of_a_minimum_device_matches_the_kit_formula(tmp_path):
    r = sigmavt.measure("typ", work=tmp_path / "mc")
    for kind in ("nmos", "pmos"):
        assert abs(r[kind]["ratio"] - 1) <= 0.10, r[kind]
    assert r["nmos"]["formula_mv"] == pytest.approx(27.9, abs=0.1)      # the issue's figures
    assert r["pmos"]["formula_mv"] == pytest.approx(15.8, abs=0.1)
    # the check can fail: the plain section draws nothing
    flat = sigmavt.measure("typ", samples=2, work=tmp_path / "nominal", nominal=True)
    assert all(flat[k]["ratio"] < 0.01 for k in flat)


def test_nominal_bench_agrees_with_the_characterisation(manifest, tmp_path):
    """tgff_x1's clock-to-Q from the Monte Carlo bench on the plain section against its
    characterised table at the same point (typ, CLK slew 0.174 ns, 23.4 fF)."""
    from lessonfab.views.verilog import REF_LOAD, REF_SLEW
    from lessonfab.verify.viewcheck import lookup
    ch = json.loads((BUILD / "char" / "typ" / "tgff_x1.json").read_text())["clock"]
    got = mcff.timing("tgff_x1", net("tgff_x1"), "typ", [0], tmp_path, [], nominal=True)[0]
    for mc, table in (("clk_to_q_rise", "cell_rise"), ("clk_to_q_fall", "cell_fall")):
        want = lookup(ch["slews"], ch["loads"], ch[table], REF_SLEW, REF_LOAD)
        assert got[mc] == pytest.approx(want, rel=0.03), (mc, got[mc], want)


def test_failure_counts_have_their_exact_interval():
    assert mcstats.rate_text(0, 200) == "0 of 200 (< 1.5 %)"
    lo, hi = mcstats.interval(3, 200)
    assert lo == pytest.approx(0.00310, abs=2e-5) and hi == pytest.approx(0.0433, abs=2e-4)   # Clopper-Pearson
    assert mcstats.rate_text(200, 200) == "200 of 200 (> 98.5 %)"
    assert mcstats.interval(5, 10)[0] < 0.5 < mcstats.interval(5, 10)[1]


def test_the_search_finds_a_root_to_its_resolution():
    """A margin that is smooth where Q captures and None below a cliff (as a real setup)."""
    root = 0.2137
    g = lambda x: None if x < root - 0.02 else (root - x) * 0.5
    s = Search(root - 0.05, root + 0.05)
    s.start(g(s.lo), g(s.hi))
    n = 0
    while not s.done:
        x = s.propose()
        s.update(x, g(x))
        n += 1
    assert root <= s.result <= root + resolution(root) and passes(g(s.result)) and n < 12


def test_histogram_is_a_png(tmp_path):
    from lessonfab.report.png import histogram
    h = histogram([0.1, 0.2, 0.2, 0.3], tmp_path / "h.png", bins=4, nominal=0.25)
    data = (tmp_path / "h.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR" and sum(h["counts"]) == 4


@pytest.fixture(scope="module")
def damaged(manifest, tmp_path_factory):
    """The CI size at slow: tspc15_x1 writing at 250 MHz, intact and with its keeper
    STRONG x wider; lrff_x1 keeping Q = 1 with the clock stopped low, intact and with its
    S keeper cut from S. Four runs side by side; the verdicts go to build/montecarlo/
    ci_damage.json (reports/unmet.md reads them)."""
    d = tmp_path_factory.mktemp("mc")
    t = net("tspc15_x1").read_text()
    (d / "strong.spice").write_text(damage.strong_keeper(t, STRONG))
    (d / "float.spice").write_text(damage.float_keeper_of_output(net("lrff_x1").read_text()))
    cap = lambda cell, n, w, nominal=False: mcff.capture(cell, n, "slow", [0] if nominal else SEEDS, d / w, [],
                                                          1000 / mcff.CAPTURE_MHZ, "capture_250", nominal=nominal)
    ret = lambda cell, n, w: mcff.retention(cell, n, "slow", SEEDS, d / w, [])
    jobs = {"tspc15 intact": lambda: cap("tspc15_x1", net("tspc15_x1"), "ti"),
            "tspc15 strong": lambda: cap("tspc15_x1", d / "strong.spice", "ts"),
            "tspc15 strong nominal": lambda: cap("tspc15_x1", d / "strong.spice", "tn", nominal=True),
            "lrff intact": lambda: ret("lrff_x1", net("lrff_x1"), "li"),
            "lrff float": lambda: ret("lrff_x1", d / "float.spice", "lf")}
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        r = {k: f.result() for k, f in futs.items()}
    fails = lambda res, key: [s for s, f in res.items() if not f[key]]
    out = {
        "keeper too strong to be written (tspc15_x1)": {
            "intact": fails(r["tspc15 intact"], "capture_250"), "damaged": fails(r["tspc15 strong"], "capture_250"),
            "nominal writes": r["tspc15 strong nominal"][0]["capture_250"]},
        "keeper left floating (lrff_x1)": {
            "intact": fails(r["lrff intact"], "kept_clk0_q1"), "damaged": fails(r["lrff float"], "kept_clk0_q1")}}
    for k, x in out.items():
        x["caught"] = not x["intact"] and bool(x["damaged"])
        x["detail"] = (f"intact {len(x['intact'])} of {N_CI} fail, damaged {len(x['damaged'])} of {N_CI} fail"
                       + (f" (nominal device {'writes' if x['nominal writes'] else 'fails'})" if "nominal writes" in x
                          else ""))
    (BUILD / "montecarlo").mkdir(exist_ok=True)
    (BUILD / "montecarlo" / "ci_damage.json").write_text(json.dumps(out, indent=1))
    return out


def test_ci_size_catches_a_keeper_too_strong_to_be_written(damaged):
    x = damaged["keeper too strong to be written (tspc15_x1)"]
    assert x["intact"] == [], "the intact cell must write in every sample"
    assert x["damaged"], "the CI size missed a keeper too strong to be written"
    assert x["nominal writes"], "the damage is meant for the Monte Carlo: the nominal device still writes"


def test_ci_size_catches_a_keeper_left_floating(damaged):
    x = damaged["keeper left floating (lrff_x1)"]
    assert x["intact"] == [], "the intact cell must keep Q = 1 with the clock stopped low in every sample"
    assert x["damaged"], "the CI size missed a keeper left floating"


def test_damage_finds_the_keepers(manifest):
    """The helpers edit the keeper they mean: tspc15_x1's P4-P3-P7 (three 0.33 um PMOS in
    series from Q, gate QB) and lrff_x1's S keeper (the two Q-gated devices on S)."""
    t = net("tspc15_x1").read_text()
    k = damage.keeper(t)
    assert len(k) == 3 and all(x["w"] == 0.33 for x in k) and len({x["g"] for x in k}) == 1
    assert damage.strong_keeper(t, STRONG) != t and "keeper_cut" in damage.float_keeper_of_output(
        net("lrff_x1").read_text())


def test_issue_17_targets_are_a_provider():
    """Every cell the issue names has its N row at typ and slow (unmet while not measured
    or not in the registry), and the stated figures have theirs."""
    from lessonfab.report import montecarlo as report, unmet
    assert "lessonfab.report.montecarlo" in unmet.PROVIDERS
    rows = report.targets()
    for cell in report.ISSUE_CELLS:
        assert {r.corner for r in rows if r.figure.startswith(f"{cell} Monte Carlo")} == {"typ", "slow"}
    figs = " | ".join(r.figure for r in rows)
    for words in ("cfglat_x1 write-ability", "sigma-Vt of a minimum sg13_lv_nmos", "wall time on 8 cores",
                  "CI size catches"):
        assert words in figs
