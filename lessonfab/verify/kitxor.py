"""Run uniqueness.py (KLayout XOR against every kit cell) under $PYTHON_EXE."""
import json
import subprocess
from pathlib import Path

from .. import template as T
from .tools import pdk, python_exe

KIT_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def kit_xor(ours_gds: Path, out_json: Path, kit_gds: Path | None = None) -> dict:
    kit = kit_gds or pdk().joinpath(*KIT_GDS)
    p = subprocess.run([python_exe(), str(Path(__file__).with_name("uniqueness.py")), str(ours_gds),
                        str(kit), str(T.SITE), str(out_json)], capture_output=True, text=True, timeout=900)
    if p.returncode:
        raise RuntimeError(f"uniqueness.py failed: {(p.stderr or p.stdout).strip()[-300:]}")
    return json.loads(Path(out_json).read_text())
