"""Extraction, function after extraction, characterisation and the written views."""
import re
import shutil

import pytest

from lessonfab.build import BUILD, ROOT
from lessonfab.cells import REGISTRY
from lessonfab.char.arcs import arcs
from lessonfab.char.characterise import measure_arc
from lessonfab.char.corners import CORNERS
from lessonfab.verify import resim
from lessonfab.views import lef, verilog

CELLS = list(REGISTRY)
LOGIC = [n for n, s in REGISTRY.items() if s.kind == "logic"]


def entry(manifest, name):
    (c,) = [c for c in manifest["cells"] if c["name"] == name]
    return c


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("name", CELLS)
def test_function_after_extraction_matches_the_model(manifest, name, corner):
    r = entry(manifest, name)["checks"][f"func_{corner}"]
    assert r["ok"] is True, r["detail"]


def test_rc_netlist_double_counts_against_c_only(manifest):
    """Why characterisation reads the C-only netlist (see verify/pex.py)."""
    for n in LOGIC:
        for out, ratio in entry(manifest, n)["pex"]["rc_over_c_cap"].items():
            assert ratio > 1.2, (n, out, ratio)


@pytest.mark.parametrize("view", ["lef_pins_vs_gds"] + [f"{t}_{c}" for t in ("sta", "yosys") for c in CORNERS])
def test_views_read_back(manifest, view):
    v = manifest["views"][view]
    assert v["ok"] is True, v["detail"]


NUMBER = re.compile(r"-?\d+\.?\d*(?:e-?\d+)?")
REL = 1e-2   # ngspice run to run: delays move ~1e-4, internal energies up to 3e-3 (seen here)


def differences(committed: str, regenerated: str) -> list:
    """Where two view files differ: any text outside numbers, or a number by more than REL."""
    if NUMBER.sub("#", committed) != NUMBER.sub("#", regenerated):
        return ["the text (outside numbers) differs"]
    bad = []
    for a, b in zip(NUMBER.findall(committed), NUMBER.findall(regenerated)):
        x, y = float(a), float(b)
        if abs(x - y) > REL * max(abs(x), abs(y)) and abs(x - y) > 1e-9:
            bad.append(f"{a} vs {b}")
    return bad


@pytest.mark.parametrize("name", ["lessonfab_typ_1p20V_25C.lib", "lessonfab_slow_1p08V_125C.lib",
                                  "lessonfab_fast_1p32V_m40C.lib", "lessonfab.lef", "lessonfab.v",
                                  "lessonfab.cdl", "lessonfab.spice"])
def test_committed_views_equal_the_regenerated(manifest, name):
    bad = differences((ROOT / "lib" / name).read_text(), (BUILD / "lib" / name).read_text())
    assert not bad, f"lib/{name} is stale (run make && make lib): {bad[:5]}"


def test_regeneration_check_catches_a_changed_number():
    text = (ROOT / "lib" / "lessonfab_typ_1p20V_25C.lib").read_text()
    i = text.index("cell_rise (DELAY_5x5)")
    j = text.index('"', i) + 1
    k = text.index(",", j)
    changed = text[:j] + f"{float(text[j:k]) * 1.05:.6g}" + text[k:]
    assert differences(text, changed) and not differences(text, text)


def test_resimulation_agrees_with_the_committed_liberty(manifest):
    seed = resim.random.SystemRandom().randrange(100000)
    print(f"resim seed {seed}")
    rows = resim.check(ROOT / "lib" / "lessonfab_typ_1p20V_25C.lib", BUILD / "pex", BUILD / "resim", seed)
    assert rows and all(r[-1] for r in rows), (seed, rows)


def test_resimulation_catches_halved_delays(manifest, tmp_path):
    text = (ROOT / "lib" / "lessonfab_typ_1p20V_25C.lib").read_text()

    def halve(m):
        quoted = re.sub(r'"([^"]*)"', lambda q: '"' + ", ".join(f"{float(v) / 2:.6g}" for v in q.group(1).split(",")) + '"',
                        m.group(2))
        return m.group(1) + quoted
    damaged = re.sub(r"((?:cell_rise|cell_fall|rise_transition|fall_transition) \(DELAY_5x5\) \{\s*values \()(.*?\);)",
                     halve, text, flags=re.S)
    assert damaged != text
    bad = tmp_path / "halved.lib"
    bad.write_text(damaged)
    rows = resim.check(bad, BUILD / "pex", BUILD / "resim", seed=1)
    assert rows and not any(r[-1] for r in rows), rows


def test_lef_pin_moved_off_its_shape_is_caught(manifest):
    text = (ROOT / "lib" / "lessonfab.lef").read_text()
    assert lef.check_pins(text, BUILD / "gds") == []
    for cell in ("inv_x1", "buf_x2", "tiehi"):
        block = re.search(rf"MACRO {cell}\n.*?END {cell}\n", text, re.S).group(0)
        rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block.split("PIN ", 1)[1])
        x0, y0, x1, y1 = (float(v) for v in rect.groups())
        moved = block.replace(rect.group(0), f"RECT {x0} {y0 + 0.42:.3f} {x1} {y1 + 0.42:.3f} ;", 1)
        problems = lef.check_pins(text.replace(block, moved), BUILD / "gds")
        assert any(p.startswith(f"{cell}: LEF pin rectangle") for p in problems), (cell, problems)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", LOGIC)
def test_extracted_delay_within_the_verilog_model(manifest, name, corner, tmp_path):
    model = (ROOT / "lib" / "lessonfab.v").read_text()
    body = re.search(rf"module {name} .*?endmodule", model, re.S).group(0)
    slot = ("fast", "typ", "slow").index(corner)
    for a in arcs(REGISTRY[name]):
        cond = re.escape(f"if ({verilog.condition(a.side)}) ") if a.conditional else r"(?<!\) )"
        m = re.search(rf"{cond}\({a.pin} => {a.out}\) = \(([\d.:]+), ([\d.:]+)\)", body)
        model_rise, model_fall = (float(t.split(":")[slot]) for t in m.groups())
        res = measure_arc(name, (BUILD / "pex" / name / f"{name}_c.spice").resolve(), CORNERS[corner], a,
                          tmp_path, [], slews=(verilog.REF_SLEW,), loads=(verilog.REF_LOAD,))
        for sim, mod in ((res["cell_rise"][0][0], model_rise), (res["cell_fall"][0][0], model_fall)):
            assert 0.95 * mod <= sim <= mod, (name, corner, sim, mod)


def test_library_netlist_holds_each_cell_schematic_unchanged():
    text = (ROOT / "lib" / "lessonfab.cdl").read_text()
    subckts = re.findall(r"^\.SUBCKT (\S+)", text, re.M)
    assert subckts == CELLS
    for n, s in REGISTRY.items():
        assert s.cdl.read_text().strip() in text, n


def test_library_spice_netlist_simulates(tmp_path):
    """ngspice reads lib/lessonfab.spice as it is: an inverter of it inverts."""
    from lessonfab.char.spice import measures, models, run_deck
    c = CORNERS["typ"]
    deck = (f"* lessonfab.spice check\n{models(c)}\n.include {ROOT / 'lib' / 'lessonfab.spice'}\n"
            f"VDD vdd 0 {c.vdd}\nVSS vss 0 0\nVA a 0 0\nVB b 0 {c.vdd}\n"
            "X1 a ya vdd vss inv_x1\nX2 b yb vdd vss inv_x1\n.op\n"
            ".control\nop\nprint v(ya) v(yb)\n.endc\n.end\n")
    out = run_deck(deck, tmp_path)
    ya = float(re.search(r"v\(ya\) = ([-\d.e+]+)", out).group(1))
    yb = float(re.search(r"v\(yb\) = ([-\d.e+]+)", out).group(1))
    assert ya > 0.95 * c.vdd and yb < 0.05 * c.vdd, (ya, yb)


def test_lef_gives_antenna_areas_for_every_signal_pin():
    text = (ROOT / "lib" / "lessonfab.lef").read_text()
    for name, spec in REGISTRY.items():
        block = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", text, re.M | re.S).group(1)
        for pin in [o for o, _ in spec.outputs] + list(spec.inputs):
            p = re.search(rf"PIN {pin}\n(.*?)END {pin}", block, re.S).group(1)
            assert re.search(r"ANTENNA(GATE|DIFF)AREA [\d.]+ LAYER Metal1 ;", p), (name, pin)


ANTENNA = [n for n, s in REGISTRY.items() if s.kind == "antenna"]


def test_registry_has_an_antenna_cell():
    assert ANTENNA, "no cell of kind antenna: the router cannot repair antenna violations"


@pytest.mark.parametrize("name", ANTENNA)
def test_antenna_cell_views(name):
    """LEF CLASS CORE ANTENNACELL with the diode's diffusion area on its pin (the drawn
    N+ Activ under Recog diode); Liberty without a function, dont_use, pin capacitance
    from the extraction with the kit's dantenna model; an empty Verilog module."""
    from lessonfab.views.antenna import areas
    spec = REGISTRY[name]
    (pin,) = spec.inputs
    assert spec.outputs == () and not spec.has_function and spec.has_devices
    text = lef.write(BUILD / "antenna_check" / "lessonfab.lef").read_text()
    block = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", text, re.M | re.S).group(1)
    assert "CLASS CORE ANTENNACELL ;" in block
    diff = float(re.search(rf"PIN {pin}\n.*?ANTENNADIFFAREA ([\d.]+) LAYER Metal1 ;", block, re.S).group(1))
    assert diff == pytest.approx(areas(spec.make())[pin]["diff"], abs=1e-4) and diff > 0.5
    assert "ANTENNAGATEAREA" not in block
    for corner in CORNERS:
        from lessonfab.views.liberty import lib_path
        lib = lib_path(BUILD, corner).read_text()
        cell = re.search(rf"\n  cell \({name}\) \{{(.*?)\n  \}}", lib, re.S).group(1)
        assert "function :" not in cell and "dont_use : true;" in cell and "direction : \"output\"" not in cell
        cap = float(re.search(r"capacitance : ([\d.e-]+);", cell).group(1))
        assert 1e-4 < cap < 0.05, (corner, cap)
        # a junction is a capacitor: one value both ways (char/antenna.py, small-signal)
        assert re.search(r"rise_capacitance : ([\d.e-]+);", cell).group(1) == \
            re.search(r"fall_capacitance : ([\d.e-]+);", cell).group(1)
        # the reverse-biased diode (A high) leaks from the net driving A: counted, not 0
        high = float(re.search(rf"value : ([\d.e-]+);\s*when : \"{pin}\";", cell).group(1))
        assert high > 0, (corner, high)
    assert re.search(rf"module {name} \(input {pin}\);\s*endmodule", spec.verilog.read_text())


def test_antenna_gate_area_is_the_drawn_channel_area():
    """inv_x1's input drives one NMOS and one PMOS of the sizes its module states."""
    from lessonfab.cells.inv import SIZES
    from lessonfab.rules import rule
    from lessonfab.views.antenna import areas
    a = areas(REGISTRY["inv_x1"].make())
    want = (SIZES["inv_x1"]["wn"] + SIZES["inv_x1"]["wp"]) * rule("Gat_a") / 1e6
    assert abs(a["A"]["gate"] - want) < 1e-9 and a["A"]["diff"] == 0 and a["Y"]["gate"] == 0 < a["Y"]["diff"]


def test_datasheet_has_a_page_per_cell_with_its_values(manifest, tmp_path):
    from lessonfab.report import datasheet
    names = datasheet.write(pictures=False, out=tmp_path)
    assert names == CELLS
    index = (tmp_path / "README.md").read_text()
    for n in CELLS:
        page = (tmp_path / f"{n}.md").read_text()
        assert f"[{n}]({n}.md)" in index and f"# {n}" in page and "um^2" in page
        if REGISTRY[n].kind in ("logic", "seq"):
            assert "| typ | slow | fast |" in page and " ns |" in page, n
