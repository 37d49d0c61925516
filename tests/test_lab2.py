"""Lab 2: tgff_x1 captures after extraction and its constraints re-simulate (its swapped
D/CLK damage is in test_damage.py with the other flip-flops)."""
import random
import re

import pytest

from lessonfab.build import BUILD, ROOT
from lessonfab.char import sequential as S

CELL = "tgff_x1"


def constraint_value(lib_text, cell, kind, edge, i, j):
    m = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", lib_text, re.S).group(1)
    p = re.search(r"pin \(D\) \{(.*?)\n    \}", m, re.S).group(1)
    t = [g for g in re.findall(r"timing \(\) \{(.*?)\n      \}", p, re.S) if f"{kind}_rising" in g][0]
    v = re.search(rf"{edge}_constraint \(\w+\) \{{\s*values \((.*?)\);", t, re.S).group(1)
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', v)]
    return rows[i][j]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_captures_after_extraction(manifest, corner):
    (c,) = [c for c in manifest["cells"] if c["name"] == CELL]
    assert c["checks"][f"func_{corner}"]["ok"], c["checks"][f"func_{corner}"]["detail"]


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_resimulates_within_its_table(manifest, kind, tmp_path):
    seed = random.SystemRandom().randrange(100000)
    rng = random.Random(seed)
    i, j = rng.randrange(len(S.CONSTRAINT_SLEWS_NS)), rng.randrange(len(S.CONSTRAINT_SLEWS_NS))
    edge = rng.choice(["rise", "fall"])
    lib = (ROOT / "lib" / "lessonfab_typ_1p20V_25C.lib").read_text()
    want = constraint_value(lib, CELL, kind, edge, i, j)
    got = S.constraint(CELL, (BUILD / "pex" / CELL / f"{CELL}_c.spice").resolve(), "typ", tmp_path, [],
                       kind, edge == "rise", S.CONSTRAINT_SLEWS_NS[i], S.CONSTRAINT_SLEWS_NS[j])
    assert abs(got - want) <= max(0.10 * abs(want), 0.002), (seed, kind, edge, i, j, got, want)


def test_views_time_and_map_the_flip_flop(manifest):
    for key in (f"dfflibmap_{CELL}", f"sta_ff_{CELL}_typ", f"sta_ff_{CELL}_slow"):
        assert manifest["views"][key]["ok"], manifest["views"][key]["detail"]
    assert (ROOT / "reports" / "lab2.md").exists()
