"""The kit's run_drc.py, full deck without density; violations counted per rule.

A run counts only when it completed: run_drc.py's exit status (0 clean, 1 violations,
with its own verdict line to match), each deck's completion line in that deck's log
(main and the extra "maximal" deck) and the merged report database present and
readable. Anything else (a crash, a memory or time limit, a database written by a run
that died) is a DrcIncomplete naming the log, never 0 violations.
"""
import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .limited import run_limited
from .tools import klayout_tech, python_exe

TIME_LIMIT_S = 900          # one run (the routed block's deep run takes about 2 min)
MEMORY_MB = 8192            # address space of each process of the run

# each deck run_drc.py runs writes its own log ending with a completion line:
# ihp-sg13g2.drc as table 'main' (one process) or once per table file (--mp > 1),
# and the extra deck sg13g2_maximal.drc
EXTRA_DECK = "sg13g2_maximal"
TABLE_DIRS = ("feol", "beol", "forbidden", "geometry", "pin")


def expected_decks(extra: tuple) -> list:
    """The decks a run with these options must complete (as run_drc.py chooses them)."""
    mp = max([int(o.split("=", 1)[1]) for o in extra if o.startswith("--mp=")] or [1])
    if mp == 1:
        return ["main", EXTRA_DECK]
    decks = klayout_tech() / "drc" / "rule_decks"
    tables = ["_".join(f.stem.split("_")[2:]) if len(f.stem.split("_")) >= 3 else f.stem
              for d in TABLE_DIRS for f in sorted((decks / d).glob("*.drc"))]
    return tables + [EXTRA_DECK]


def done_line(deck: str) -> str:
    return ("KLayout DRC run for maximum ruleSet completed in" if deck == EXTRA_DECK
            else f"KLayout DRC run for tables '{deck}' completed in")

VERDICT = {0: "KLayout DRC Check Passed", 1: "KLayout DRC Check Failed"}
# a deck's klayout killed by SIGSEGV, as run_drc.py reports it
SEGFAULT = re.compile(r"returned non-zero exit status (11|139|-11)\.")


class DrcIncomplete(RuntimeError):
    """The tool did not complete: no verdict may be read from what it left."""

    def __init__(self, message: str, log: Path | None = None):
        super().__init__(message)
        self.log = log


@dataclass
class DrcResult:
    cell: str
    by_rule: dict = field(default_factory=dict)
    # (rule, marker text in um, cell): a deep run reports a marker inside a cell in that
    # cell's own coordinates, one between cells in the top cell's
    markers: list = field(default_factory=list)
    seconds: float = 0.0
    log: Path | None = None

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
            cell = (item.findtext("cell") or "").split(":")[0]
            where.append((cat, (v.text or "")[:200] if v is not None else "", cell))
    return dict(counts), where


def completed(run_dir: Path, gds: Path, topcell: str, ran, decks=("main", EXTRA_DECK)) -> Path:
    """The merged report database of a completed run, or DrcIncomplete naming the log."""
    log = run_dir / "run_drc.log"
    stem = f"{Path(gds).stem}_{topcell}"
    why = []
    if ran.timed_out or ran.returncode not in VERDICT:
        why.append(ran.how)
    elif VERDICT[ran.returncode] not in ran.output:
        why.append(f"{ran.how} without its verdict line '{VERDICT[ran.returncode]}'")
    if "generated an exception" in ran.output:
        why.append("a deck raised an exception")
    for deck in decks:
        dlog = run_dir / f"{stem}_{deck}.log"
        if not dlog.exists() or done_line(deck) not in dlog.read_text(errors="replace"):
            why.append(f"the {deck} deck did not complete ({dlog.name} has no completion line)")
    db = run_dir / f"{stem}_full.lyrdb"
    if not db.exists():
        why.append(f"no report database {db.name}")
    else:
        try:
            root = ET.parse(db).getroot()
            if root.find("categories") is None or not len(root.find("categories")):
                why.append(f"{db.name} holds no rule categories")
        except ET.ParseError as e:
            why.append(f"{db.name} is not readable ({e})")
    if why:
        raise DrcIncomplete(f"DRC of {topcell} did not complete: {'; '.join(why)}; see {log}", log)
    return db


def run_drc(gds: Path, topcell: str, run_dir: Path, extra: tuple = (), time_limit_s: int = TIME_LIMIT_S,
            memory_mb: int = MEMORY_MB) -> DrcResult:
    """The full deck without density; extra: more run_drc.py options (a block's deep mode)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lyrdb")) + list(run_dir.glob("*.log")):
        old.unlink()   # an old run's database or completion line must never count for this one
    cmd = [python_exe(), str(klayout_tech() / "drc" / "run_drc.py"), f"--path={gds}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--no_density", *extra]
    log = run_dir / "run_drc.log"
    for attempt in (1, 2):
        ran = run_limited(cmd, time_limit_s, memory_mb)
        log.write_text(ran.output)
        try:
            db = completed(run_dir, gds, topcell, ran, expected_decks(extra))
            break
        except DrcIncomplete:
            # KLayout 0.30.8 sometimes segfaults freeing a deep shape store with several
            # threads (seen here on the routed block's extra deck, 1 run in 4 with 8
            # threads). One new run, from scratch, when that is all that went wrong; it
            # counts only if it completes; any other failure is final.
            if attempt == 2 or ran.timed_out or not SEGFAULT.search(ran.output):
                raise
            for old in list(run_dir.glob("*.lyrdb")) + list(run_dir.glob("*.log")):
                old.unlink()
            (run_dir / "first_attempt.txt").write_text(ran.output)
    by_rule, where = count_lyrdb([db])
    if (ran.returncode == 0) != (not by_rule):
        raise DrcIncomplete(f"DRC of {topcell}: exit status {ran.returncode} disagrees with {sum(by_rule.values())} "
                            f"violations in {db.name}; see {log}", log)
    return DrcResult(topcell, by_rule, where, ran.seconds, log)
