"""The kit's run_drc.py, full deck without density; violations counted per rule."""
import subprocess
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .tools import klayout_tech, python_exe


@dataclass
class DrcResult:
    cell: str
    by_rule: dict = field(default_factory=dict)
    markers: list = field(default_factory=list)   # (rule, "x,y" of the first point) in um
    seconds: float = 0.0

    @property
    def errors(self) -> int:
        return sum(self.by_rule.values())

    @property
    def clean(self) -> bool:
        return self.errors == 0


def count_lyrdb(paths) -> tuple:
    """Violations per category, and their locations, from KLayout report databases."""
    counts, where = Counter(), []
    for p in paths:
        root = ET.parse(p).getroot()
        for item in root.iter("item"):
            cat = (item.findtext("category") or "?").strip().strip("'")
            counts[cat] += 1
            v = item.find("values/value")
            where.append((cat, (v.text or "")[:80] if v is not None else ""))
    return dict(counts), where


def run_drc(gds: Path, topcell: str, run_dir: Path, extra: tuple = ()) -> DrcResult:
    """The full deck without density; extra: more run_drc.py options (a block's deep mode)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    t0 = time.time()
    cmd = [python_exe(), str(klayout_tech() / "drc" / "run_drc.py"), f"--path={gds}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--no_density", *extra]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_drc.log").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC of {topcell} wrote no .lyrdb (exit {p.returncode}); see {run_dir}/run_drc.log")
    by_rule, where = count_lyrdb(dbs)
    return DrcResult(topcell, by_rule, where, time.time() - t0)
