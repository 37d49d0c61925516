"""Lab 1 reference solution: an inverter, inv_x1, on the lesson-fabric row.

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/inv_x1.gds.
The stub handed to students (stub.py) is generated from this file by removing the
part between the BEGIN STUDENT / END STUDENT markers (python -m lessonfab.grade.stub).
"""
import sys
from pathlib import Path

from lessonfab.draw.canvas import write_gds
from lessonfab.draw.stack import Diff, Gate, Island, build

# Device sizes (nm): NMOS and PMOS widths of the inverter.
SIZES = {"wn": 740, "wp": 1120}


def inv_x1():
    """One island: VSS/VDD diffusion, the gate A, the shared output diffusion Y."""
    # BEGIN STUDENT
    # Your code here: build the cell and return its Canvas.
    raise NotImplementedError("draw the cell here")
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([inv_x1().to_gdstk()], out / "inv_x1.gds")
