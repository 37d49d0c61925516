import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def manifest():
    """The main job's result: `make` writes it; if it is missing, build it here."""
    from lessonfab import build
    path = build.BUILD / "manifest.json"
    if os.environ.get("LESSONFAB_REBUILD", "1") == "1" or not path.exists():
        assert build.main([]) == 0, "the main job failed (see its output above)"
    return json.loads(path.read_text())
