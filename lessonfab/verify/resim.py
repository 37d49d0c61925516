"""Re-simulate one arc per cell at one table point and compare with a Liberty file.

The point (slew, load, table) is drawn from a seed that is printed, so a failure
can be replayed: python -m lessonfab.verify.resim LIB --seed N
"""
import argparse
import random
import sys
import time
from pathlib import Path

from ..cells import REGISTRY
from ..char.arcs import arcs
from ..char.characterise import measure_arc
from ..char.corners import CORNERS
from .viewcheck import liberty_table

TOLERANCE = 0.10
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def corner_of(lib_text: str) -> str:
    for name, c in CORNERS.items():
        if f"library ({c.liberty_name})" in lib_text:
            return name
    raise ValueError("the Liberty names none of our corners")


def check(lib: Path, pex_dir: Path, work: Path, seed: int, cells=None) -> list:
    """[(cell, table, slew, load, liberty value, simulated value, ok)]."""
    text = Path(lib).read_text()
    corner = CORNERS[corner_of(text)]
    rng = random.Random(seed)
    rows = []
    for name, spec in REGISTRY.items():
        if (cells and name not in cells) or spec.kind != "logic":
            continue   # flip-flops are re-simulated by their own tests (tests/test_lab2.py)
        for a in arcs(spec)[:1]:
            table = rng.choice(TABLES)
            i1, i2, vals = liberty_table(text, name, a.out, a.pin, table, when=a.when if a.conditional else None)
            si, li = rng.randrange(len(i1)), rng.randrange(len(i2))
            res = measure_arc(name, (pex_dir / name / f"{name}_c.spice").resolve(), corner, a,
                              work / f"{name}_{seed}", [], slews=(i1[si],), loads=(i2[li],))
            sim = res[table][0][0]
            lv = vals[si][li]
            rows.append((name, table, i1[si], i2[li], lv, sim, abs(lv - sim) <= TOLERANCE * sim))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("lib", type=Path)
    ap.add_argument("--seed", type=int, default=None)
    ap.add_argument("--pex", type=Path, default=Path("build/pex"))
    a = ap.parse_args(argv)
    seed = a.seed if a.seed is not None else int(time.time()) % 100000
    print(f"resim seed {seed}")
    rows = check(a.lib, a.pex, Path("build/resim"), seed)
    bad = 0
    for cell, table, s, l, lv, sim, ok in rows:
        print(f"{cell} {table} slew {s} ns load {l} pF: liberty {lv:.4f} ns, simulated {sim:.4f} ns "
              f"{'ok' if ok else 'DIFFERS > 10 %'}")
        bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
