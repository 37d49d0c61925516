"""Where the kit and the tools are; a missing one is one clear line."""
import os
import shutil
from pathlib import Path


class MissingTool(RuntimeError):
    pass


def pdk() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MissingTool("PDK_ROOT is not set: export PDK_ROOT=<dir holding ihp-sg13g2> (e.g. /opt/pdk)")
    p = Path(root) / "ihp-sg13g2"
    if not p.is_dir():
        raise MissingTool(f"{p} is missing: install the IHP SG13G2 kit under $PDK_ROOT")
    return p


def klayout_tech() -> Path:
    return pdk() / "libs.tech" / "klayout" / "tech"


def deck_json() -> Path:
    return klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not Path(exe).exists():
        raise MissingTool(f"PYTHON_EXE ({exe}) not found: point it at a Python that imports klayout")
    return exe


def tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise MissingTool(f"{name} not found on PATH: install {name} (see README, 'Tools')")
    return p
