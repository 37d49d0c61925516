"""A DRC or LVS result counts only when its tool completed (issue 18): a run that
crashes, runs out of time or leaves an empty report database is an error naming its
log, never 0 violations or a match. Used by the library, the grader and the block."""
from pathlib import Path

import pytest

from lessonfab.cells import REGISTRY
from lessonfab.context import between_taps
from lessonfab.draw.canvas import write_gds
from lessonfab.grade.checks import pin_check
from lessonfab.verify import drc, lvs
from lessonfab.verify.limited import Ran


@pytest.fixture(scope="module")
def ctx(tmp_path_factory):
    d = tmp_path_factory.mktemp("ctx")
    top, cells, order = between_taps("inv_x1")
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    lib.write_gds(str(d / "ctx.gds"))
    (d / "ctx.cdl").write_text(lvs.context_netlist(top.name, order, {n: REGISTRY[n].cdl.read_text() for n in order}))
    return d, top.name


def test_a_drc_run_that_crashes_is_an_error(ctx, tmp_path):
    d, top = ctx
    with pytest.raises(drc.DrcIncomplete, match="did not complete") as e:
        drc.run_drc(d / "ctx.gds", top, tmp_path / "drc", memory_mb=300)
    assert "run_drc.log" in str(e.value) and e.value.log.exists()


def test_a_drc_run_out_of_time_is_an_error(ctx, tmp_path):
    d, top = ctx
    with pytest.raises(drc.DrcIncomplete, match="time limit"):
        drc.run_drc(d / "ctx.gds", top, tmp_path / "drc", time_limit_s=3)


@pytest.mark.parametrize("output, runs", [
    ("sg13g2_maximal generated an exception: Command 'klayout ...' returned non-zero exit status 11.", 2),
    ("main generated an exception: Command 'klayout ...' returned non-zero exit status 1.", 1)])
def test_a_segfaulted_deck_runs_once_more_and_still_counts_only_when_complete(tmp_path, monkeypatch, output, runs):
    """A deck killed by SIGSEGV (KLayout 0.30.8 freeing a deep shape store, seen on the
    routed block) gets one new run; a run that crashes again, or fails otherwise, is an error."""
    calls = []
    monkeypatch.setattr(drc, "run_limited", lambda *a, **k: calls.append(1) or Ran(1, output, 1.0))
    with pytest.raises(drc.DrcIncomplete, match="did not complete"):
        drc.run_drc(Path("x.gds"), "top", tmp_path / "drc")
    assert len(calls) == runs


def test_an_empty_database_from_a_dead_run_is_not_clean(tmp_path):
    """KLayout died after writing an empty report database (issue 18)."""
    (tmp_path / "x_top_full.lyrdb").write_text("<?xml version='1.0'?><report-database><categories/>"
                                               "<cells/><items/></report-database>")
    with pytest.raises(drc.DrcIncomplete, match="did not complete"):
        drc.completed(tmp_path, Path("x.gds"), "top", Ran(-9, "Running IHP-SG13G2 main checks on design", 5.0))
    with pytest.raises(drc.DrcIncomplete, match="main deck did not complete"):
        drc.completed(tmp_path, Path("x.gds"), "top", Ran(0, "Running IHP-SG13G2 main checks on design\n"
                      "Running IHP-SG13G2 sg13g2_maximal checks on design\nKLayout DRC Check Passed", 5.0))


def test_an_lvs_run_that_crashes_is_an_error(ctx, tmp_path):
    d, top = ctx
    with pytest.raises(lvs.LvsIncomplete, match="did not complete") as e:
        lvs.run_lvs(d / "ctx.gds", d / "ctx.cdl", top, tmp_path / "lvs", memory_mb=300)
    assert "run_lvs.log" in str(e.value)


def test_a_completed_lvs_names_the_mismatch(ctx, tmp_path):
    from lessonfab.verify.damage import swap_pin_labels
    d, _ = ctx
    top, cells, order = between_taps("inv_x1", swap_pin_labels(REGISTRY["inv_x1"].make(), "A", "Y"))
    write_gds(cells, tmp_path / "bad.gds")
    r = lvs.run_lvs(tmp_path / "bad.gds", d / "ctx.cdl", top.name, tmp_path / "lvs")
    assert not r.match and "layout net A is schematic net Y" in r.detail


@pytest.mark.parametrize("name", [n for n, s in REGISTRY.items() if s.outputs or s.inputs])
def test_every_library_pin_has_a_via1_landing(name):
    ok, msg = pin_check(REGISTRY[name].make().to_gdstk(), name)
    assert ok, msg
