"""Lab 3: tspc15_x1 is the paper's 15-transistor cell in the layout itself (devices and
clock gates counted in the kit's LVS extraction), both single-phase cells capture after
extraction, and the lab 3 report holds what the issue asks for."""
import json
import re

import pytest

from lessonfab.build import BUILD, ROOT
from lessonfab.cells import REGISTRY
from lessonfab.grade.labs import TSPC15_DEVICES
from lessonfab.verify.devices import census, devices, differences

FLOPS = [n for n in ("tspc15_x1", "lrff_x1") if n in REGISTRY]


def extracted(cell):
    return (BUILD / "lvs" / f"ctx_{cell}" / f"ctx_{cell}_extracted.cir").read_text()


def test_tspc15_layout_has_15_devices_and_4_clock_gates(manifest):
    got = census(devices(extracted("tspc15_x1")))
    assert differences(got, dict(TSPC15_DEVICES)) == [], got


def test_tspc15_clock_devices_are_the_papers():
    got = census(devices(REGISTRY["tspc15_x1"].cdl.read_text(), "tspc15_x1"))
    assert got["clock_devices"] == ["MN2", "MN5", "MN8", "MP1"]


def test_census_sees_a_missing_clock_gate(manifest):
    """The count can fail: the extracted netlist without its first CLK-gated device."""
    text = extracted("tspc15_x1")
    first = next(d for d in devices(text) if d.gate == "CLK")
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith(first.name + " "))
    j = i + 1
    while j < len(lines) and lines[j].startswith("+"):
        j += 1
    damaged = "\n".join(lines[:i] + lines[j:])
    assert differences(census(devices(damaged)), dict(TSPC15_DEVICES))


@pytest.mark.parametrize("name", FLOPS)
def test_lrff_and_tspc_layout_counts_equal_their_schematics(manifest, name):
    lay = census(devices(extracted(name)))
    sch = census(devices(REGISTRY[name].cdl.read_text(), name))
    assert {k: lay[k] for k in ("total", "nmos", "pmos", "clock_gates")} == \
        {k: sch[k] for k in ("total", "nmos", "pmos", "clock_gates")}
    assert sch["total"] == {"tspc15_x1": 15, "lrff_x1": 19}[name]


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("name", FLOPS)
def test_captures_after_extraction(manifest, name, corner):
    (c,) = [c for c in manifest["cells"] if c["name"] == name]
    assert c["checks"][f"func_{corner}"]["ok"], c["checks"][f"func_{corner}"]["detail"]


def test_lab3_report(manifest):
    text = (ROOT / "reports" / "lab3.md").read_text()
    for words in ("## typ", "## slow", "highest clock captured GHz", "clock stopped", "Table 2",
                  "context only"):
        assert words in text, words
    for name in FLOPS + ["tgff_x1"]:
        assert name in text
    # every flip-flop captures at 250 MHz at typ and slow: its highest clock is above it
    for line in text.splitlines():
        if line.startswith("| highest clock captured GHz"):
            assert all(float(x) > 0.25 for x in re.findall(r"\d+\.\d+", line)), line


@pytest.mark.parametrize("name", FLOPS + ["tgff_x1"])
def test_captures_at_250_mhz_after_extraction_at_every_corner(manifest, name):
    """Issue 12: every flip-flop captures the 24-bit pattern at 250 MHz at typ, slow and fast."""
    r = json.loads((BUILD / "lab3" / f"{name}_capture250.json").read_text())
    assert set(r) == {"typ", "slow", "fast"} and all(not errs for errs in r.values()), r


def test_lrff_keeps_its_state_with_the_clock_stopped(manifest):
    """Issue 12: lrff_x1 keeps Q = 0 and 1 with the clock stopped high and low for 1 ms at slow."""
    r = json.loads((BUILD / "lab3" / "lrff_x1_retention.json").read_text())
    assert len(r["cases"]) == 4 and all(c["lost_after_s"] is None for c in r["cases"]), r

