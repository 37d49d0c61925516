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
                                  "lessonfab_fast_1p32V_m40C.lib", "lessonfab.lef", "lessonfab.v"])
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
