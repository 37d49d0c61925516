"""The static-current bench (lessonfab/char/static.py): each state reached by a capture
sequence and held 1 us and 100 us. It catches a floating node that draws current in one
state, works for a latch as well as a flip-flop, and its results drive the Liberty's
leakage per state and dont_use."""
import re
from pathlib import Path

import pytest

from lessonfab.build import BUILD, ROOT
from lessonfab.cells import REGISTRY
from lessonfab.char import static
from lessonfab.views.liberty import STATIC_BOUND_NA, marked_dont_use

CASES = Path(__file__).parent / "cases" / "static"
FLOPS = [n for n, s in REGISTRY.items() if s.kind == "seq"]


def worst_state(rows):
    when, (na, _, kept) = max(static.worst(rows).items(), key=lambda kv: kv[1][0])
    return when, na, kept


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """The three long benches of this file side by side on the cores this run may use."""
    from concurrent.futures import ThreadPoolExecutor
    from lessonfab import cost
    from lessonfab.grade.seqchecks import static_current
    d = tmp_path_factory.mktemp("static")
    jobs = {"bad": lambda: static.flip_flop("tgff_x1", CASES / "tgff_x1_no_master_keeper.cdl", "typ", d / "bad"),
            "good": lambda: static.flip_flop("tgff_x1", REGISTRY["tgff_x1"].cdl, "typ", d / "good"),
            "issue5": lambda: static_current("tspc15_x1", CASES / "tspc15_x1_issue5.cdl", "typ", 2.0, d / "i5")}
    with ThreadPoolExecutor(cost.cores()) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_damaged_copy_with_a_floating_node_is_caught(benches):
    """tgff_x1 without its master's clocked feedback: m floats while CLK = 1; the bench
    names a clock-high state above the bound, while the library cell stays under 2 nA."""
    when, na, _ = worst_state(benches["bad"])
    assert na > STATIC_BOUND_NA and when.startswith("CLK "), (when, na)
    assert worst_state(benches["good"])[1] < 2.0


def test_grader_fails_the_issue5_tspc15_on_static_current(benches):
    """The cell as issue 5 left it (A floats while CLK = 1, what issue 12 measured): lab 3's
    grader check names a clock-high state drawing microamps."""
    name, ok, msg = benches["issue5"]
    m = re.search(r"worst state (CLK & \S+ & \S+): ([\d.e+]+) nA", msg)
    assert not ok and m and float(m.group(2)) > 1000, msg


def test_grader_widened_feet_check(manifest):
    """Passes on the library's extracted layout; fails once N8's width is N2's."""
    from lessonfab.grade.seqchecks import widened_feet
    text = (BUILD / "lvs" / "ctx_tspc15_x1" / "ctx_tspc15_x1_extracted.cir").read_text()
    name, ok, msg = widened_feet(text)
    assert ok, msg
    n8_w = re.search(r"N8 (\d+) nm", msg).group(1)
    n2_w = re.search(r"N2 (\d+) nm", msg).group(1)
    damaged = text.replace(f"W={int(n8_w) / 1000:g}u", f"W={int(n2_w) / 1000:g}u")
    assert damaged != text
    assert not widened_feet(damaged)[1]


def test_latch_entry_point(tmp_path):
    """A static latch (enable WE, outputs Q and QN): the two transparent states and the four
    held ones, every one kept and under 2 nA."""
    rows = static.latch("tglat", CASES / "tglat.cdl", "typ", tmp_path)
    assert {r["when"] for r in rows} == {"WE & !D & !Q", "WE & D & Q", "!WE & !D & !Q", "!WE & D & !Q",
                                         "!WE & !D & Q", "!WE & D & Q"}
    assert all(all(r["kept"]) for r in rows), rows
    assert max(max(r["current_na"]) for r in rows) < 2.0


@pytest.mark.parametrize("corner, bound", [("typ", 2.0), ("slow", 10.0)])
@pytest.mark.parametrize("name", ["tspc15_x1", "lrff_x1"])
def test_single_phase_cells_under_the_bound_in_every_state(manifest, name, corner, bound):
    when, na, _ = worst_state(static.load(BUILD, name, corner))
    assert na <= bound, (name, corner, when, na)


def test_liberty_leakage_per_state_is_the_benchs(manifest):
    """Each flip-flop's leakage_power per state in the typ Liberty is the bench's power after 100 us."""
    text = (BUILD / "lib" / "lessonfab_typ_1p20V_25C.lib").read_text()
    for name in FLOPS:
        block = re.search(rf"\n  cell \({name}\) \{{(.*?)\n  \}}", text, re.S).group(1)
        lib = {w: float(v) for v, w in re.findall(r'value : ([\d.e+-]+);\s*when : "([^"]+)"', block)}
        states = static.liberty_states(static.load(BUILD, name, "typ"))
        if REGISTRY[name].clear:   # the clear released in these states, then the clear states (char/clear.py)
            import json
            from lessonfab.char.clear import with_clear
            char = json.loads((BUILD / "char" / "typ" / f"{name}.json").read_text())
            states = with_clear(states, char["clear_leakage"], REGISTRY[name].clear)
        bench = {s["when"].replace(" ", ""): s["power_pw"] for s in states}
        assert lib.keys() == bench.keys()
        assert all(abs(lib[w] - bench[w]) <= 1e-3 * abs(bench[w]) + 1e-6 for w in lib), (name, lib, bench)


def test_dont_use_follows_the_measurements(manifest):
    """A cell that loses a state or draws more than the bound carries dont_use (with the
    reason in a comment), a static one does not, and plain dfflibmap picks a static cell."""
    text = (BUILD / "lib" / "lessonfab_typ_1p20V_25C.lib").read_text()
    from lessonfab.views.liberty import dont_use_why
    for name in FLOPS:
        why = dont_use_why(name, BUILD)
        assert marked_dont_use(text, name) == (why is not None), (name, why)
        if why:
            assert f"not for default synthesis (measured): {why}" in text
    assert marked_dont_use(text, "tspc15_x1")       # Q = 0 with CLK low is dynamic (stated)
    assert not marked_dont_use(text, "tgff_x1")
    assert manifest["views"]["dfflibmap_default"]["ok"], manifest["views"]["dfflibmap_default"]["detail"]
