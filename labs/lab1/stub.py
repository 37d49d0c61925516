"""Lab 1 reference solution: the inverter inv_x1 and the tap cell, drawn rectangle by
rectangle on the lesson-fabric row.

Run as a student would: python solution.py OUTDIR  -> writes OUTDIR/inv_x1.gds and
OUTDIR/tap.gds. The stub handed to students (stub.py) is generated from this file by
removing the parts between the BEGIN STUDENT / END STUDENT markers
(python -m lessonfab.grade.stub labs/lab1/solution.py).

Every coordinate comes from the rule table (rule("Cnt_f"), ...) or a template name
(T.HEIGHT, T.COL0_X, ...), never a typed number: edit a rule and the shapes move.
Units are integer nanometres on the 5 nm grid; y = 0 is the VSS rail's centre.
"""
import sys
from pathlib import Path

from lessonfab import layers as L
from lessonfab import template as T
from lessonfab.draw.canvas import Canvas, write_gds
from lessonfab.rules import rule

# Device sizes (nm): NMOS and PMOS widths of the inverter.
SIZES = {"wn": 740, "wp": 1120}


def frame(c: Canvas, width: int) -> None:
    """What every cell of the row shares and abutment joins: the VSS and VDD rails on
    Metal1 (centred on the cell's bottom and top edges), the NWell over the PMOS half
    (NW.a wide even for one site), the pSD band over the PMOS devices, the boundary."""
    # BEGIN STUDENT
    # Your code here: build the cell and return its Canvas.
    raise NotImplementedError("draw the cell here")
    # END STUDENT


def pins(c: Canvas, nets) -> None:
    """Every Metal1 shape of these nets repeated on Metal1 pin (8/2): what the LEF port holds."""
    # BEGIN STUDENT
    # Your code here: build the cell and return its Canvas.
    raise NotImplementedError("draw the cell here")
    # END STUDENT


def inv_x1() -> Canvas:
    """Y = !A. One gate between two contacted diffusion columns:

         VDD rail ==========================
             |VDD|        |   |
        P    [c]   poly   [c] | Y strap
             [c]    |     [c] |
        A pad [c]---+     |   |   (gate track, between the bands)
        N    [c]    |     [c] |
             |VSS|        |   |
         VSS rail ==========================
    """
    # BEGIN STUDENT
    # Your code here: build the cell and return its Canvas.
    raise NotImplementedError("draw the cell here")
    # END STUDENT


def tap() -> Canvas:
    """The only cell with ties: an N+ well tie on the VDD rail (Activ in NWell, no pSD),
    a P+ substrate tie (Activ in pSD) strapped to the VSS rail, both on the middle site."""
    # BEGIN STUDENT
    # Your code here: build the cell and return its Canvas.
    raise NotImplementedError("draw the cell here")
    # END STUDENT


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    write_gds([inv_x1().to_gdstk()], out / "inv_x1.gds")
    write_gds([tap().to_gdstk()], out / "tap.gds")
