import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def manifest():
    """The main job's result. `make` writes it; the tests reuse it when it was built from
    exactly these sources (build.source_key), else they run the main job here, once.
    LESSONFAB_REBUILD=1 always rebuilds, =0 always reuses."""
    from lessonfab import build
    path = build.BUILD / "manifest.json"
    force = os.environ.get("LESSONFAB_REBUILD")
    current = path.exists() and json.loads(path.read_text()).get("source_key") == build.source_key()
    if force == "1" or not path.exists() or (force != "0" and not current):
        os.environ["LESSONFAB_MAIN_IN_SESSION"] = "1"   # its CPU counts in this session's
        assert build.main([]) == 0, "the main job failed (see its output above)"
    return json.loads(path.read_text())
