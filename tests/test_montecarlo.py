"""The Monte Carlo bench (issue 17): samples repeat alone with their seed, sigma-Vt of a
minimum device agrees with the kit's formula, the nominal bench agrees with the
characterisation, failure counts get their exact interval, and the CI size (N_CI samples
at slow) catches a keeper left floating (lrff_x1), a keeper too strong to be written
(tspc15_x1, and cfglat_x1's write-ability) and a configured multiplexer's transmission
gate missing a device (cfgmux2_x1), in damaged copies of the extracted netlists
(tests/cases/montecarlo/damage.py), while the intact cells pass the same checks; the
configured multiplexers' delays at the CI size lie by their characterised values."""
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from lessonfab.build import BUILD, ROOT
from lessonfab.char import mcff, mcmux, mcstats, montecarlo, sigmavt
from lessonfab.char.mcsearch import Search, passes, resolution
from lessonfab.char.montecarlo import N_CI
from lessonfab.report import montecarlo as report

sys.path.insert(0, str(ROOT / "tests" / "cases" / "montecarlo"))
import damage  # noqa: E402

SEEDS = list(range(1, N_CI + 1))
# keeper width factors (measured, N_CI samples at slow): the nominal device still writes,
# some samples do not. tspc15_x1: 2.2x one sample of 12 fails, 2.3x four, 2.4x seven, at
# 2.5x the nominal device fails too; cfglat_x1: 1.3x none, 1.4x three, 1.5x the nominal fails
STRONG = 2.3
CFG_STRONG = 1.4
MUXES = ("cfgmux2_x1", "cfgmux4_x1")
# a configured multiplexer's delay (CI size, slow) against its characterised value at the
# same point (REF_SLEW, REF_LOAD): the samples' mean within MEAN_NEAR, every sample within
# SAMPLE_NEAR (measured: nominal within 0.6 %, sigma about 2 % of the delay)
MEAN_NEAR = 0.03
SAMPLE_NEAR = 0.10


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
    """The CI size at slow on damaged copies of the extracted netlists (damage.py), each
    beside the intact cell on the same bench: tspc15_x1 writing at 250 MHz with the keeper
    of its master node A STRONG x wider (and its nominal device); cfglat_x1 written at
    250 MHz with its keeper CFG_STRONG x wider (and its nominal device); lrff_x1 holding
    every state with the clock stopped 1 ms, with the keeper of A cut from A; and the intact
    tspc15_x1 with the clock stopped (the states it holds statically). Nine runs,
    three side by side; the verdicts go to build/montecarlo/ci_damage.json
    (reports/unmet.md reads them)."""
    from lessonfab.char import mclatch
    d = tmp_path_factory.mktemp("mc")
    (d / "strong.spice").write_text(damage.strong_keeper(net("tspc15_x1").read_text(), STRONG))
    (d / "cfg_strong.spice").write_text(damage.strong_keeper(net("cfglat_x1").read_text(), CFG_STRONG))
    (d / "float.spice").write_text(damage.float_keeper(net("lrff_x1").read_text()))
    period = 1000 / mcff.CAPTURE_MHZ
    cap = lambda bench, cell, n, w, nominal=False: bench(cell, n, "slow", [0] if nominal else SEEDS, d / w, [],
                                                         period, "capture_250", nominal=nominal)
    ret = lambda cell, n, w: mcff.retention(cell, n, "slow", SEEDS, d / w, [])
    ff, lat = mcff.capture, mclatch.capture
    jobs = {"tspc15 intact": lambda: cap(ff, "tspc15_x1", net("tspc15_x1"), "ti"),
            "tspc15 strong": lambda: cap(ff, "tspc15_x1", d / "strong.spice", "ts"),
            "tspc15 strong nominal": lambda: cap(ff, "tspc15_x1", d / "strong.spice", "tn", nominal=True),
            "cfglat intact": lambda: cap(lat, "cfglat_x1", net("cfglat_x1"), "ci"),
            "cfglat strong": lambda: cap(lat, "cfglat_x1", d / "cfg_strong.spice", "cs"),
            "cfglat strong nominal": lambda: cap(lat, "cfglat_x1", d / "cfg_strong.spice", "cn", nominal=True),
            "tspc15 clock stop": lambda: ret("tspc15_x1", net("tspc15_x1"), "tr"),
            "lrff intact": lambda: ret("lrff_x1", net("lrff_x1"), "li"),
            "lrff float": lambda: ret("lrff_x1", d / "float.spice", "lf")}
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        r = {k: f.result() for k, f in futs.items()}
    fails = lambda res, keys: [s for s, f in res.items() if not all(f[k] for k in keys)]
    kept = mcff.held("lrff_x1")
    out = {
        "keeper too strong to be written (tspc15_x1)": {
            "intact": fails(r["tspc15 intact"], ["capture_250"]),
            "damaged": fails(r["tspc15 strong"], ["capture_250"]),
            "nominal writes": r["tspc15 strong nominal"][0]["capture_250"]},
        "keeper too strong to be written (cfglat_x1)": {
            "intact": fails(r["cfglat intact"], ["capture_250"]),
            "damaged": fails(r["cfglat strong"], ["capture_250"]),
            "nominal writes": r["cfglat strong nominal"][0]["capture_250"]},
        "clock stop (tspc15_x1, intact)": {
            "held": {k: fails(r["tspc15 clock stop"], [k]) for k in mcff.held("tspc15_x1")},
            "dynamic": {k: fails(r["tspc15 clock stop"], [k]) for k in mcff.DYNAMIC["tspc15_x1"]}},
        "keeper left floating (lrff_x1)": {
            "intact": fails(r["lrff intact"], kept), "damaged": fails(r["lrff float"], kept),
            "lost": sorted(k for k in kept if any(not f[k] for f in r["lrff float"].values()))}}
    for k, x in out.items():
        if "intact" not in x:
            continue
        x["caught"] = not x["intact"] and bool(x["damaged"])
        x["detail"] = (f"intact {len(x['intact'])} of {N_CI} fail, damaged {len(x['damaged'])} of {N_CI} fail"
                       + (f" (nominal device {'writes' if x['nominal writes'] else 'fails'})" if "nominal writes" in x
                          else f" ({', '.join(x['lost'])})"))
    record({k: x for k, x in out.items() if "caught" in x})
    return out


def record(verdicts: dict):
    """Add verdicts to build/montecarlo/ci_damage.json (reports/unmet.md reads them; each
    fixture writes its own keys)."""
    f = BUILD / "montecarlo" / "ci_damage.json"
    f.parent.mkdir(exist_ok=True)
    old = json.loads(f.read_text()) if f.exists() else {}
    f.write_text(json.dumps({**old, **verdicts}, indent=1))


def test_ci_size_catches_a_keeper_too_strong_to_be_written(damaged):
    """tspc15_x1's keeper of A 2.3x wider: P1 no longer writes a 0 into A in some samples
    (measured: seeds 1, 7, 8, 9 of 12); the nominal device still writes."""
    x = damaged["keeper too strong to be written (tspc15_x1)"]
    assert x["intact"] == [], "the intact cell must write in every sample"
    assert x["damaged"], "the CI size missed a keeper too strong to be written"
    assert x["nominal writes"], "the damage is meant for the Monte Carlo: the nominal device still writes"


def test_ci_size_checks_cfglat_write_ability(damaged):
    """Issue 17: at slow cfglat_x1's keeper loses to the write path in every sample; its
    keeper 1.4x wider does not in some (measured: seeds 1, 8, 12 of 12) while the nominal
    device still writes (at 1.5x it does not)."""
    x = damaged["keeper too strong to be written (cfglat_x1)"]
    assert x["intact"] == [], "cfglat_x1 must be written through its keeper in every sample"
    assert x["damaged"], "the CI size missed cfglat_x1's keeper too strong to be written"
    assert x["nominal writes"], "the damage is meant for the Monte Carlo: the nominal device still writes"


def test_ci_size_catches_a_keeper_left_floating(damaged):
    """lrff_x1 with the keeper of A (N3, P3-P6) cut from A: with the clock stopped high A
    floats behind P1 and Q = 0 is lost (measured: every sample, and the nominal device)."""
    x = damaged["keeper left floating (lrff_x1)"]
    assert x["intact"] == [], "the intact cell must keep every state with the clock stopped in every sample"
    assert x["damaged"], "the CI size missed a keeper left floating"
    assert x["lost"] == ["kept_clk1_q0"], x["lost"]


def test_tspc15_holds_only_its_static_states_with_the_clock_stopped(damaged):
    """The retention keys the library's tspc15_x1 must hold (mcff.held: CLK high) are kept
    in every sample; with CLK low Q = 0 has no pull-down and is lost in every sample, which
    is why mcff.DYNAMIC sets it apart (labs/lab3/README.md), as lab 7's grader does."""
    from lessonfab.grade import keeper
    x = damaged["clock stop (tspc15_x1, intact)"]
    assert set(x["held"]) == {"kept_clk1_q0", "kept_clk1_q1"} == set(keeper.KEPT)
    assert all(v == [] for v in x["held"].values()), x["held"]
    assert x["dynamic"]["kept_clk0_q0"] == SEEDS, x["dynamic"]


def test_damage_finds_the_keepers(manifest):
    """The helpers find and edit the keeper they mean, by connections alone: the keeper of
    the node D is written into (tspc15_x1's and lrff_x1's master node A behind P1,
    cfglat_x1's m behind its transmission gate), as each CDL draws it."""
    def gates_of(t, node):          # the nets gating the devices on node
        return {x["g"] for x in damage.devices(t) if node in (x["d"], x["s"])}

    def shape(t):                   # [(polarity, [width um], [gate net])] per stack
        return sorted((s[0]["model"][-4:], [x["w"] for x in s], [x["g"] for x in s]) for s in damage.keeper(t))
    t = net("tspc15_x1").read_text()
    a = damage.storage_node(t)
    x_ = next(x["d"] if x["s"] in ("VDD", "VSS") else x["s"] for x in damage.devices(t) if x["g"] == a)   # X = !A
    (n_pol, n_w, n_g), (p_pol, p_w, p_g) = shape(t)
    # N7: one 0.33 um NMOS gated by X; P3 P4 P6 P7 gated by X, then P5 (on VDD) gated by Y
    assert (n_pol, n_w, n_g) == ("nmos", [0.33], [x_])
    assert p_pol == "pmos" and p_w == [0.33] * 5 and p_g[:4] == [x_] * 4 and p_g[4] not in (x_, a, "CLK")
    assert gates_of(t, a) == {"CLK", x_}                              # P1's two fingers on CLK
    lr = net("lrff_x1").read_text()
    (_, n_w, _), (_, p_w, p_g) = shape(lr)
    assert n_w == [0.46] and p_w == [0.33] * 4 and len(set(p_g)) == 1        # N3; P3-P6 gated by X
    cfg = net("cfglat_x1").read_text()
    assert shape(cfg) == [("nmos", [0.46, 0.46], ["QN", "QN"]), ("pmos", [0.56, 0.56], ["QN", "QN"])]
    # the damaged copies: the keeper widened, or cut from the node (only the write path left on it)
    ours = {x["name"] for s in damage.keeper(t) for x in s}
    wide = {x["name"]: x["w"] for x in damage.devices(damage.strong_keeper(t, STRONG))}
    assert len(ours) == 6 and wide == {x["name"]: round(x["w"] * STRONG, 4) if x["name"] in ours else x["w"]
                                       for x in damage.devices(t)}
    cut = damage.float_keeper(lr)
    assert gates_of(cut, damage.storage_node(lr)) == {"CLK"} and "keeper_cut" in cut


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
                  "CI size catches", "cfgmux2_x1 X follows the selected input", "cfgmux4_x1 X follows the selected input",
                  "missing transmission-gate device"):
        assert words in figs
    for cell in report.ISSUE_CELLS_WHEN_THEY_EXIST:        # they exist: measured, not "no bench"
        assert not any(r.figure.startswith(f"{cell} Monte Carlo") and "no Monte Carlo bench" in r.measured
                       for r in rows)


@pytest.fixture(scope="module")
def muxes(manifest, tmp_path_factory):
    """The CI size at slow on both configured multiplexers, every configuration, as
    `make montecarlo` runs them (run_cells: the nominal device, then the samples), and
    cfgmux2_x1 with the PMOS of A0's transmission gate removed (A0 selected: the NMOS alone
    pulls m up, a threshold short of VDD). The verdict goes to build/montecarlo/ci_damage.json."""
    d = tmp_path_factory.mktemp("mux")
    intact = montecarlo.run_cells(list(MUXES), ("slow",), N_CI, jobs=3, work=d / "intact", out=None, quiet=True)
    (d / "tg.spice").write_text(damage.remove_tg_device(net("cfgmux2_x1").read_text(), "A0", "sg13_lv_pmos"))
    damaged = montecarlo.run_cells(["cfgmux2_x1"], ("slow",), N_CI, jobs=3, nets={"cfgmux2_x1": d / "tg.spice"},
                                   work=d / "damaged", out=None, only=("timing_A0", "pass_250_A0"), quiet=True)
    key = mcmux.pass_key("A0")
    fails = lambda r: [s["seed"] for s in r["samples"] if not s[key]]
    r, rd = intact["cfgmux2_x1", "slow"], damaged["cfgmux2_x1", "slow"]
    x = {"intact": fails(r), "damaged": fails(rd), "nominal passes": rd["nominal"][key]}
    x["caught"] = not x["intact"] and bool(x["damaged"])
    x["detail"] = (f"intact {len(x['intact'])} of {N_CI} fail, damaged {len(x['damaged'])} of {N_CI} fail "
                   f"(nominal device {'passes' if x['nominal passes'] else 'fails'})")
    record({report.CI_DAMAGE[3]: x})
    return {"intact": intact, "damaged": rd, "tg": x}


def liberty(cell: str, pin: str, edge: str, corner: str = "slow") -> float:
    """The characterised delay (ns) of pin -> X at the reference point (the Liberty's table)."""
    from lessonfab.views.verilog import model_delay
    return model_delay(json.loads((BUILD / "char" / corner / f"{cell}.json").read_text()), pin, "X", edge)


def near(vals: list, want: float) -> bool:
    """Every sample measured, their mean within MEAN_NEAR and each within SAMPLE_NEAR of want."""
    if not vals or None in vals:
        return False
    mean = sum(vals) / len(vals)
    return abs(mean / want - 1) <= MEAN_NEAR and all(abs(v / want - 1) <= SAMPLE_NEAR for v in vals)


def test_mux_configurations_are_the_characterised_arcs():
    """One configuration per data input, its selects and side inputs as the Liberty's arc."""
    assert [c for c in montecarlo.cells() if montecarlo.bench_kind(c) == "mux"] == list(MUXES)
    assert mcmux.configs("cfgmux2_x1") == [("A0", {"A1": 0, "S": 0, "SN": 1}), ("A1", {"A0": 0, "S": 1, "SN": 0})]
    sel = {p: mcmux.select_text("cfgmux4_x1", p) for p, _ in mcmux.configs("cfgmux4_x1")}
    assert sel == {"A0": "S0 = 0, S1 = 0", "A1": "S0 = 1, S1 = 0", "A2": "S0 = 0, S1 = 1", "A3": "S0 = 1, S1 = 1"}


def test_ci_size_mux_delays_lie_by_the_liberty(muxes):
    """Every configuration's A -> X rise and fall at slow: each of the N_CI samples within
    10 % and their mean within 3 % of the characterised value; the nominal device within 3 %.
    The same check rejects the damaged copy's A0 rise (the NMOS alone pulls m up: 1.2 to
    1.9 ns against 0.35 ns, measured on 6 samples)."""
    for cell in MUXES:
        r = muxes["intact"][cell, "slow"]
        for pin, _ in mcmux.configs(cell):
            for edge in ("rise", "fall"):
                k, want = f"{pin.lower()}_to_x_{edge}", liberty(cell, pin, edge)
                vals = [s[k] for s in r["samples"]]
                assert near(vals, want), (cell, k, want, vals)
                assert r["nominal"][k] == pytest.approx(want, rel=MEAN_NEAR), (cell, k, r["nominal"][k], want)
                assert mcstats.spread(vals)["sigma"] > 0          # the samples differ
    rd = muxes["damaged"]
    assert not near([s["a0_to_x_rise"] for s in rd["samples"]], liberty("cfgmux2_x1", "A0", "rise"))


def test_ci_size_mux_follows_the_selected_input_at_250_mhz(muxes):
    """The intact multiplexers: X at the selected input's level 2 ns after each edge, in every
    configuration and sample (and the nominal device)."""
    for cell in MUXES:
        r = muxes["intact"][cell, "slow"]
        keys = report.mux_keys(r)
        assert len(keys) == len(mcmux.configs(cell))
        assert all(s[k] for s in r["samples"] for k in keys), cell
        assert all(r["nominal"][k] for k in keys)


def test_ci_size_catches_a_missing_transmission_gate_device(muxes):
    """cfgmux2_x1 without the PMOS of A0's gate: A0 rising reaches X in 1.5 ns on the nominal
    device (within the 2 ns read) but later than 2 ns in some samples (measured: seeds 1, 3
    and 12 of 12); the intact cell passes every sample."""
    x = muxes["tg"]
    assert x["intact"] == [], "the intact cfgmux2_x1 must follow A0 in every sample"
    assert x["damaged"], "the CI size missed a transmission gate without its PMOS"
    assert x["nominal passes"], "the damage is meant for the Monte Carlo: the nominal device still passes"


def test_a_mux_sample_repeats_alone(muxes, capsys):
    """`--seeds 5` repeats sample 5 of the CI run alone: the same figures to the last digit."""
    assert montecarlo.main(["--cells", "cfgmux2_x1", "--corners", "slow", "--seeds", "5"]) == 0
    alone = json.loads(capsys.readouterr().out.strip().splitlines()[-1])
    together = next(s for s in muxes["intact"]["cfgmux2_x1", "slow"]["samples"] if s["seed"] == 5)
    assert alone == {"cell": "cfgmux2_x1", "corner": "slow", **together}


def test_remove_tg_device_removes_the_device_it_means(manifest):
    """The gate on A0 is one NMOS (gated by SN) and one PMOS (gated by S); the damaged copy
    lacks the PMOS alone."""
    t = net("cfgmux2_x1").read_text()
    tg = {x["model"][-4:]: x["g"] for x in damage.transmission_gate(t, "A0")}
    assert tg == {"nmos": "SN", "pmos": "S"}
    cut = damage.remove_tg_device(t, "A0", "sg13_lv_pmos")
    assert len(damage.devices(cut)) == len(damage.devices(t)) - 1
    assert {x["model"][-4:]: x["g"] for x in damage.devices(cut) if "A0" in (x["d"], x["s"])} == {"nmos": "SN"}
