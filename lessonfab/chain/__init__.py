"""Configuration-chain blocks (lab 4, issue 13): N configuration bits, each a shift-chain
flip-flop that loads the bit and a cfglat_x1 written by one WE pulse after loading.

plan.py    where every cell sits (rows of tap | cells | tap, flipped rows sharing rails)
layout.py  the block's GDS: the cells, Metal2/Metal3 wiring, labels
netlist.py the schematic for LVS, from each cell's hand-written CDL
sim.py     extracted simulation: load, write, clock stopped 1 ms high and 1 ms low
"""
