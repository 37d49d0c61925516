"""Lab 5 reference solution: cfgmux2_x1, a configured transmission-gate 2:1 multiplexer
with a restoring output (schematic: lessonfab/cells/cdl/cfgmux2_x1.cdl; choices: README.md).

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/cfgmux2_x1.gds.
The stub handed to students (stub.py) is generated from this file by removing the
part between the BEGIN STUDENT / END STUDENT markers (python -m lessonfab.grade.stub).
A test checks this solution draws exactly the library's cfgmux2_x1.
"""
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Space, Split, Strap, build_grid
from lessonfab.draw.stack import Diff, Gate, Island

# Device sizes (nm), as in the schematic: (NMOS, PMOS) width of each island.
SIZES = {"tg": {"wn": 400, "wp": 400}, "restore": {"wn": 400, "wp": 560}, "out": {"wn": 740, "wp": 1120}}
SUP = Diff("VSS", "VDD")


def cfgmux2_x1():
    """The SN strap (its two poly rails joined beside the pair); the pair A0 | TG0 | m |
    TG1 | A1, each TG a split gate (NMOS half, PMOS half), the two S halves joined by a
    poly bar under m's Metal1, the two SN halves on the rails; the restoring stage
    xb = !m, X = !xb."""
    # BEGIN STUDENT
    t, r, o = SIZES["tg"], SIZES["restore"], SIZES["out"]
    items = [
        Strap("SN"),
        Island(t["wn"], t["wp"], [Diff("A0", "A0"), Split("SN", "S"), Diff("m", "m"), Split("S", "SN"),
                                  Diff("A1", "A1")]),
        Space(),
        Island(r["wn"], r["wp"], [SUP, Gate("m"), Diff("xb", "xb")]),
        Island(o["wn"], o["wp"], [SUP, Gate("xb"), Diff("X", "X")]),
    ]
    return build_grid("cfgmux2_x1", items, ["A0", "A1", "S", "SN", "X"], rails=("SN", "SN"), bars=("S",))
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([cfgmux2_x1().to_gdstk()], out / "cfgmux2_x1.gds")
