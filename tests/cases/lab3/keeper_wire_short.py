"""A student's tspc15_x1 whose hand-drawn wire (net m5, the node of the two N5 fingers)
stops one column short of the second finger's diffusion: that finger's node floats
away from m5, a wrong connection LVS names."""
import sys
from pathlib import Path

from lessonfab import template as T
from lessonfab.cells.tspc import tspc_islands
from lessonfab.draw.canvas import write_gds
from lessonfab.draw.grid import Wire, build_grid, columns

islands = tspc_islands()
at = columns(islands)
first, second = at[2, 4], at[2, 8]
wires = [Wire("m5", ((first, T.TRACK_NDIFF), (first, T.TRACK_BELOW_N), (second - 1, T.TRACK_BELOW_N)))]
cell = build_grid("tspc15_x1", islands, ["CLK", "D", "Q"], rails=("CLK", "X"), wires=wires)
write_gds([cell.to_gdstk()], Path(sys.argv[1]) / "tspc15_x1.gds")
