"""Lab 2 reference solution: tgff_x1, a static master-slave flip-flop with
transmission gates, on the lesson-fabric row (schematic: lessonfab/cells/cdl/tgff_x1.cdl).

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/tgff_x1.gds.
The stub handed to students (stub.py) is generated from this file by removing the
part between the BEGIN STUDENT / END STUDENT markers (python -m lessonfab.grade.stub).
Besides the islands (the order of the devices along the shared diffusions) the
student draws the master latch's output stage by hand: the Metal1 of net m, from the
transmission gate's two diffusions to the gate of the master inverter (draw/grid.py,
Wire). The router draws the rest around it; a wire to a wrong place is a wrong
connection, and LVS names it.
"""
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab import template as T
from lessonfab.draw.grid import Split, Wide, Wire, build_grid, columns
from lessonfab.draw.stack import Diff, Gate, Island

# Device sizes (nm), as in the schematic.
SIZES = {"clock": {"wn": 400, "wp": 560}, "latch": {"wn": 400, "wp": 560}, "out": {"wn": 740, "wp": 1120}}
SUP = Diff("VSS", "VDD")


def tgff_x1():
    """Islands of shared diffusion, left to right: local clock, master, slave, slave
    inverter, output inverter; clkb on a poly rail at the bottom, clkp at the top."""
    # BEGIN STUDENT
    # Your code here: build the cell and return its Canvas.
    raise NotImplementedError("draw the cell here")
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([tgff_x1().to_gdstk()], out / "tgff_x1.gds")
