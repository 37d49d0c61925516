"""Lab 4 reference solution: cfglat_x1, the static configuration latch (schematic:
lessonfab/cells/cdl/cfglat_x1.cdl; the circuit and the question: README.md).

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/cfglat_x1.gds and
OUTDIR/answer.json (the handout's question). The stub handed to students (stub.py) is
generated from this file by removing the parts between the BEGIN STUDENT / END STUDENT
markers (python -m lessonfab.grade.stub). A test checks this solution draws exactly the
library's cfglat_x1.
"""
import json
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Split, Wide, build_grid
from lessonfab.draw.stack import Diff, Gate, Island

# Device sizes (nm), as in the schematic: (NMOS, PMOS) width of each island.
SIZES = {"core": {"wn": 460, "wp": 560}, "io": {"wn": 460, "wp": 560}}
SUP = Diff("VSS", "VDD")


def cfglat_x1():
    """Two islands: the storage (D | transmission gate | m | the keeper, two QN gates in
    series | supply | QN = !m) and the local inverter wen = !WE beside the output Q = !QN.
    WE hangs on a poly rail along the bottom, QN on one along the top."""
    # BEGIN STUDENT
    c, o = SIZES["core"], SIZES["io"]
    islands = [
        Island(c["wn"], c["wp"], [Diff("D", "D"), Split("WE", "wen"), Diff("m", "m"), Gate("QN"), Diff(None, None),
                                  Gate("QN"), SUP, Gate("m"), Wide(), Diff("QN", "QN")]),
        Island(o["wn"], o["wp"], [Diff("wen", "wen"), Gate("WE"), SUP, Gate("QN"), Diff("Q", "Q")]),
    ]
    return build_grid("cfglat_x1", islands, ["D", "WE", "Q", "QN"], rails=("WE", "QN"))
    # END STUDENT


def answer() -> dict:
    """The handout's question: which flip-flop should shift a configuration that is loaded
    once and then kept with the clock stopped? Name it and cite what you measured."""
    # BEGIN STUDENT
    return {"flip_flop": "tgff_x1",
            "because": "reports/lab4.md, 'The clock stopped': cfgchain_tgff keeps every flip-flop and every "
                       "latch through 1 ms with the clock high and 1 ms with it low at slow 125 C; cfgchain_tspc "
                       "loses its flip-flops (tspc15_x1's Q is a dynamic node) and its weak Q does not even "
                       "write the latches (its load-and-write rows)."}
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([cfglat_x1().to_gdstk()], out / "cfglat_x1.gds")
    (out / "answer.json").write_text(json.dumps(answer()))
