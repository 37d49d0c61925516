"""Measured facts from the kit's own DRC and LVS, and damage they must catch."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from lessonfab import template as T
from lessonfab.build import BUILD, ROOT, write_lib
from lessonfab.cells import REGISTRY
from lessonfab.context import between_taps
from lessonfab.verify.damage import cut_m1_space, remove_gate_contact
from lessonfab.verify.drc import run_drc
from lessonfab.verify.lvs import context_netlist, run_lvs

CELLS = list(REGISTRY)


def test_manifest_has_every_cell(manifest):
    assert [c["name"] for c in manifest["cells"]] == CELLS
    for c in manifest["cells"]:
        for key in ("gds", "cdl", "verilog"):
            assert (ROOT / c[key]).exists(), (c["name"], key)
        assert c["sites"] >= 1


@pytest.mark.parametrize("name", CELLS)
def test_drc_clean_between_taps(manifest, name):
    (c,) = [c for c in manifest["cells"] if c["name"] == name]
    assert c["checks"]["drc"]["errors"] == 0, c["checks"]["drc"]["by_rule"]
    if REGISTRY[name].clean_alone:
        assert c["checks"]["drc_alone"]["errors"] == 0, c["checks"]["drc_alone"]["by_rule"]


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches_hand_written_cdl(manifest, name):
    (c,) = [c for c in manifest["cells"] if c["name"] == name]
    assert c["checks"]["lvs"]["match"] is True, c["checks"]["lvs"]


def test_abutment_array_clean(manifest):
    a = manifest["abutment_array"]
    assert a["rows"] >= 3
    assert max(a["row_lengths_um"]) > 2 * a["tap_pitch_um"]
    assert a["checks"]["drc"]["errors"] == 0, a["checks"]["drc"]["by_rule"]


# --- damage: each must be caught ---------------------------------------------

def _ctx(name, canvas, tag):
    top, cells, order = between_taps(name, canvas)
    top.name = f"{top.name}_{tag}"
    gds = write_lib(cells, BUILD / "damage" / f"{top.name}.gds")
    net = BUILD / "damage" / f"{top.name}.cdl"
    net.write_text(context_netlist(top.name, order, {n: REGISTRY[n].cdl.read_text() for n in order}))
    return gds, top.name, net


DAMAGE_CELLS = ["inv_x1", "buf_x2", "tielo"]


def _lvs_no_contact(name):
    gds, top, net = _ctx(name, remove_gate_contact(REGISTRY[name].make()), "nocont")
    return run_lvs(gds, net, top, BUILD / "damage" / "lvs" / top)


def _renamed(cells: list, top, prefix: str) -> list:
    """Library cells under a band's own names, so one batch can hold clean and damaged
    copies of a cell side by side."""
    for c in cells:
        if c is not top:
            c.name = f"{prefix}_{c.name}"
    return [c for c in cells if c is not top]


@pytest.fixture(scope="module")
def drc_batch():
    """The DRC negative and positive cases of this file in one batched run of the full
    deck (verify/drcbatch.py), as the main job checks the library: each damaged cell with
    a Metal1 space cut 5 nm below M1.b, a clean copy between them, a row of inverters
    with taps only at its ends, and the tap-offset rows."""
    from lessonfab.context import tap_offsets
    from lessonfab.verify.drcbatch import run_batch
    bands, extra = [], []
    for name in DAMAGE_CELLS:
        top, cells, _ = between_taps(name, cut_m1_space(REGISTRY[name].make()))
        top.name = f"{top.name}_m1cut"
        bands.append((name, top))
        extra += cells
        if name == DAMAGE_CELLS[0]:
            clean, cells, _ = between_taps(name)
            clean.name = f"{clean.name}_clean"
            for c in cells:   # the damaged copy keeps the cell's name
                if c.name == name:
                    c.name = f"{name}_clean"
            bands.append(("clean", clean))
            extra += cells
    top, cells = lu_row()
    bands.append(("lu_row", top))
    extra += _renamed(cells, top, "lu")
    top, cells = tap_offsets()
    bands.append(("tap_offsets", top))
    extra += _renamed(cells, top, "offs")
    return run_batch(bands, extra, BUILD / "damage" / "verify_batch.gds", BUILD / "damage" / "drc" / "verify_batch")


def test_drc_catches_a_space_cut_5nm_below_m1b(drc_batch):
    """In one batched run (as the main job checks the library): each damaged cell's band
    reports M1.b, and a clean copy of a cell placed between them reports nothing, so a
    marker is never credited to the wrong cell."""
    r = drc_batch
    for name in DAMAGE_CELLS:
        assert r.by_band[name].get("M1.b", 0) >= 1, (name, r.by_band[name])
    assert r.by_band["clean"] == {} and not r.stray, (r.by_band, r.stray)


def test_lvs_catches_a_removed_gate_contact():
    with ThreadPoolExecutor(len(DAMAGE_CELLS)) as ex:
        results = list(ex.map(_lvs_no_contact, DAMAGE_CELLS))
    for name, r in zip(DAMAGE_CELLS, results):
        assert r.match is False, name


def test_lvs_catches_a_wrong_width_in_the_schematic():
    top, cells, order = between_taps("inv_x1")
    gds = write_lib(cells, BUILD / "damage" / "wrong_w.gds")
    cdl = {n: REGISTRY[n].cdl.read_text() for n in order}
    cdl["inv_x1"] = cdl["inv_x1"].replace("w=740.00n", "w=700.00n")
    net = BUILD / "damage" / "wrong_w.cdl"
    net.write_text(context_netlist(top.name, order, cdl))
    assert run_lvs(gds, net, top.name, BUILD / "damage" / "lvs" / "wrong_w").match is False


def test_lvs_catches_a_wrong_antenna_diode_area():
    """The kit's LVS compares the dantenna's area and perimeter (1 %): a schematic diode
    2 % smaller fails; the drawn one, as written in cells/cdl/antenna.cdl, matches."""
    top, cells, order = between_taps("antenna")
    gds = write_lib(cells, BUILD / "damage" / "antenna_area.gds")
    cdl = {n: REGISTRY[n].cdl.read_text() for n in order}
    assert "dantenna" in cdl["antenna"] and "a=577.5f" in cdl["antenna"]
    cdl["antenna"] = cdl["antenna"].replace("a=577.5f", "a=566.0f")
    net = BUILD / "damage" / "antenna_area.cdl"
    net.write_text(context_netlist(top.name, order, cdl))
    assert run_lvs(gds, net, top.name, BUILD / "damage" / "lvs" / "antenna_area").match is False


def lu_row():
    """A row of inverters longer than twice the tap pitch with taps only at its ends."""
    inv = REGISTRY["inv_x1"].make()
    tap = REGISTRY["tap"].make().to_gdstk()
    cell = inv.to_gdstk()
    top = gdstk.Cell("lu_row")
    n = 2 * T.TAP_PITCH // inv.width + 2
    x = 0
    for c, w in [(tap, T.TAP_SITES * T.SITE)] + [(cell, inv.width)] * n + [(tap, 0)]:
        top.add(gdstk.Reference(c, (x / 1000, 0)))
        x += w
    return top, [top, cell, tap]


def test_latch_up_caught_when_taps_are_too_far_apart(drc_batch):
    """A row of inverters longer than twice the tap pitch with taps only at its
    ends breaks LU.b: the pitch rule is real, so the derived pitch matters."""
    assert drc_batch.by_band["lu_row"].get("LU.b", 0) >= 1, drc_batch.by_band["lu_row"]


# --- bad input ------------------------------------------------------------------

def test_missing_pdk_root_is_one_clear_line(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, "-m", "lessonfab.build"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert p.stderr.strip().count("\n") == 0 and "PDK_ROOT" in p.stderr


def test_generator_exception_names_the_cell(monkeypatch):
    from lessonfab import build
    from lessonfab.cells import CellSpec

    def broken():
        raise ZeroDivisionError("boom")
    monkeypatch.setitem(REGISTRY, "inv_x1", CellSpec("inv_x1", 1, broken, None))
    with pytest.raises(RuntimeError, match="inv_x1: generator failed"):
        build.generate("inv_x1")


def test_no_cell_equals_a_kit_cell(manifest):
    u = manifest["uniqueness"]
    assert set(u["cells"]) == set(CELLS)
    assert u["equal"] == [] and all(v["min_xor_um2"] > 0 for v in u["cells"].values())


def test_xor_finds_a_copied_cell(tmp_path):
    """A 'kit' holding a renamed copy of inv_x1 must be found equal."""
    from lessonfab.verify.kitxor import kit_xor
    ours = write_lib([REGISTRY["inv_x1"].make().to_gdstk()], tmp_path / "ours.gds")
    copy = REGISTRY["inv_x1"].make()
    copy.name = "sg13g2_copied"
    kit = write_lib([copy.to_gdstk()], tmp_path / "kit.gds")
    r = kit_xor(ours, tmp_path / "u.json", kit_gds=kit)
    assert r["inv_x1"]["equal"] is True and r["inv_x1"]["kit_cell"] == "sg13g2_copied"


def test_taps_in_adjacent_rows_at_any_offset_are_clean(drc_batch):
    assert drc_batch.by_band["tap_offsets"] == {}, (drc_batch.by_band["tap_offsets"], drc_batch.markers["tap_offsets"][:5])