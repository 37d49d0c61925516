"""Issue 14: a real design maps onto our library alone. Yosys `synth; dfflibmap;
abc -liberty` on ORFS's gcd ($FLOW_HOME/designs/src/gcd/gcd.v, read in place) with the
committed typ Liberty (lib/, equal to the regenerated one: tests/test_views.py) and no
other library must leave no unmapped cell.

gcd resets its registers synchronously, so a plain D flip-flop plus logic maps it. The
flip-flop is tgff_x1, the static one: every other flip-flop is passed to dfflibmap as
dont_use, because dfflibmap takes the smallest and tspc15_x1 (dynamic) and lrff_x1
(single-phase, CLK edges up to 0.174 ns only) hold their state only under their own
clock limits, which a synthesised block's clock tree is not held to.
"""
import json
import os
import subprocess
from pathlib import Path

import pytest

from lessonfab.build import ROOT
from lessonfab.cells import REGISTRY
from lessonfab.verify.tools import tool

LIB = ROOT / "lib" / "lessonfab_typ_1p20V_25C.lib"
FLIP_FLOP = "tgff_x1"


def gcd_source() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise RuntimeError("FLOW_HOME is not set: export FLOW_HOME=<ORFS flow dir> (it holds designs/src/gcd/gcd.v)")
    src = Path(home) / "designs" / "src" / "gcd" / "gcd.v"
    if not src.exists():
        raise RuntimeError(f"{src} is missing: the ORFS installation has no gcd design")
    return src


def map_gcd(lib: Path, work: Path) -> dict:
    """Run the mapping; returns {cell type: count} of the flattened, mapped gcd (flatten's
    $scopeinfo annotations, which hold no logic, deleted first)."""
    dont_use = [n for n, s in REGISTRY.items() if s.kind == "seq" and n != FLIP_FLOP]
    script = (f"read_verilog {gcd_source()}; synth -flatten -top gcd; "
              f"dfflibmap -liberty {lib}" + "".join(f" -dont_use {n}" for n in dont_use) + "; "
              f"abc -liberty {lib}; opt_clean; delete t:$scopeinfo; tee -q -o stat.json stat -json")
    p = subprocess.run([tool("yosys"), "-q", "-p", script], cwd=work, capture_output=True, text=True, timeout=600)
    if p.returncode:
        raise AssertionError(f"yosys failed: {(p.stderr or p.stdout).strip()[-500:]}")
    stat = json.loads((work / "stat.json").read_text())
    mod = stat["modules"]["\\gcd"]
    return {k.lstrip("\\"): v for k, v in mod["num_cells_by_type"].items()}


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return map_gcd(LIB, tmp_path_factory.mktemp("gcd"))


def test_gcd_maps_onto_our_library_alone(mapped):
    unmapped = {k: v for k, v in mapped.items() if k not in REGISTRY}
    assert not unmapped, f"cells not in our library: {unmapped}"


def test_gcd_registers_are_the_static_flip_flop(mapped):
    seq = {k: v for k, v in mapped.items() if REGISTRY[k].kind == "seq"}
    assert list(seq) == [FLIP_FLOP] and seq[FLIP_FLOP] >= 32, seq


def test_gcd_uses_the_two_input_gates(mapped):
    """abc found gates with more than one input (the library offered none before issue 14)."""
    multi = {k: v for k, v in mapped.items() if len(REGISTRY[k].inputs) > 1 and REGISTRY[k].kind == "logic"}
    assert sum(multi.values()) > 50, mapped


def test_a_library_without_two_input_gates_does_not_map(tmp_path):
    """The check can fail: the same Liberty with every multi-input logic cell removed
    leaves gcd unmapped (abc aborts or leaves generic gates)."""
    import re
    text = LIB.read_text()
    for n, s in REGISTRY.items():
        if s.kind == "logic" and len(s.inputs) > 1:
            text = re.sub(rf"\n  cell \({n}\) \{{.*?\n  \}}", "", text, flags=re.S)
    lib = tmp_path / "no_gates.lib"
    lib.write_text(text)
    with pytest.raises(AssertionError):
        cells = map_gcd(lib, tmp_path)
        assert all(k in REGISTRY for k in cells), cells
