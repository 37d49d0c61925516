"""Lab 3 reference solution: tspc15_x1, the 15-transistor true single-phase clocked
flip-flop (schematic: lessonfab/cells/cdl/tspc15_x1.cdl; circuit choices: README.md).

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/tspc15_x1.gds.
The stub handed to students (stub.py) is generated from this file by removing the
part between the BEGIN STUDENT / END STUDENT markers (python -m lessonfab.grade.stub).
Besides the islands (the order of the devices along the shared diffusions) the
student draws one local connection by hand: the Metal1 of net m5, joining the two
fingers of the clocked foot N5 (their shared node with N6) under the storage island
on the track below the NMOS diffusions (draw/grid.py, Wire). The router draws the rest
around it; a wire to a wrong place is a wrong connection, and LVS names it.
"""
import sys
from pathlib import Path

from lessonfab import template as T
from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Split, Wide, Wire, build_grid, columns
from lessonfab.draw.stack import Diff, Gate, Island

# Device sizes (nm), as in the schematic: (NMOS, PMOS) width of each island.
SIZES = {"inv": {"wn": 330, "wp": 1200}, "pass": {"wn": 330, "wp": 1200}, "keep": {"wn": 330, "wp": 330},
         "slave": {"wn": 330, "wp": 800}}
SUP = Diff("VSS", "VDD")


def tspc15_x1():
    """Four islands: the inverter X = !A; P1 as two PMOS fingers; the keepers of A with
    the feet N5 (two fingers) over N6; the pass devices N2 and N8 (two fingers) with P9.
    Every clocked gate hangs on a CLK poly rail along the cell bottom, every X gate on an
    X poly rail along the top. The two N5 fingers' node m5 is drawn by hand."""
    # BEGIN STUDENT
    # Your code here: build the cell and return its Canvas.
    raise NotImplementedError("draw the cell here")
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([tspc15_x1().to_gdstk()], out / "tspc15_x1.gds")
