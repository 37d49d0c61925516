"""A student's tspc15_x1 whose hand-drawn keeper wire (net QB) stops one column short of
QB's diffusions: the keeper gates float away from QB, a wrong connection LVS names."""
import sys
from pathlib import Path

from lessonfab import template as T
from lessonfab.cells.tspc import _tspc_islands
from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Wire, build_grid, columns

islands = _tspc_islands()
at = columns(islands)
first_gate, qb = at[2, 2], at[2, 10]
wires = [Wire("QB", ((qb, T.TRACK_NDIFF), (qb, T.TRACK_PDIFF))),
         Wire("QB", ((first_gate, T.TRACK_GATE), (qb - 2, T.TRACK_GATE)))]
cell = build_grid("tspc15_x1", islands, ["CLK", "D", "Q"], rails=("CLK", None), wires=wires)
write_gds([cell.to_gdstk()], Path(sys.argv[1]) / "tspc15_x1.gds")
