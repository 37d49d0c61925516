# Lab 4: configuration storage (cfglat_x1, a configuration chain, the stopped clock)

## Goal
Lay out `cfglat_x1`, a static latch with write enable that stores one configuration bit
of an eFPGA, on the lesson-fabric row: clean in the kit's DRC and LVS, working after
extraction, written against its keeper at slow, holding every state with a small static
current, and at most half the area of `sg13g2_dlhq_1` (the latch FABulous places for every
configuration bit on SG13G2). Then read what the measured configuration chains say about
which flip-flop should load such bits.

## The cell
Transparent while `WE` is high (`Q = D`), holding while `WE` is low, indefinitely: no node
is left floating. Outputs `Q` and `QN` (eFPGA multiplexers take both polarities of a
configuration bit). Schematic: `lessonfab/cells/cdl/cfglat_x1.cdl` (12 devices):

| devices | what | why |
|---|---|---|
| MNT, MPT | the transmission gate D -> m, NMOS on WE, PMOS on wen | a full-swing write of both values; an NMOS alone passes a 1 only to VDD minus a threshold |
| MNE, MPE | wen = !WE | the transmission gate's PMOS needs the complement, made locally |
| MNK1-MNK2, MPK1-MPK2 | the keeper m = !QN, two devices in series on each side | always on (no clocked feedback: nothing is dynamic while WE is low); in series it is half as strong as the gate writing through the transmission gate. One keeper device as wide as the transmission gate loses the write of a 1 (measured on the schematic and in the `strong_keeper` fault case) |
| MNI, MPI | QN = !m | the storage inverter; QN drives the keeper and the output |
| MNQ, MPQ | Q = !QN | the second polarity, buffered |

## What you draw (stub.py)
`cfglat_x1()` returns the cell, built with `lessonfab.draw.grid.build_grid` from islands
of shared-diffusion columns (as in labs 2 and 3). Decide:

- **the device order and the islands**: which devices share a diffusion (one island has one
  NMOS and one PMOS width), where the supply columns go, where the transmission gate sits
  (a `Split` gate: its NMOS half on WE, its PMOS half on wen);
- **the keeper**: two gates in series with an uncontacted diffusion between them
  (`Diff(None, None)`);
- **the poly rails**: a net on a rail needs no Metal1 across the cell. Our solution puts WE
  on the bottom rail and QN on the top rail; a net whose Metal1 would have to cross
  another's diffusion strap cannot be routed on Metal1 alone.

The target is 9 sites (14.52 um^2); the reference solution reaches it with one widened
step (`Wide()`) before QN's diffusion, where QN's rail contact sits.

`answer()` returns your answer to the question below as `{"flip_flop": ..., "because": ...}`.

## The question
A configuration is shifted in once through a chain of flip-flops, written into the latches
by one WE pulse, and then kept for as long as the fabric runs, with the configuration
clock stopped (at whatever level it stopped). Which of the library's flip-flops,
`tgff_x1` or `tspc15_x1`, should build that chain? Answer from the measured table
"The clock stopped" in `reports/lab4.md` (the two chains, extracted, held 1 ms with the
clock high and 1 ms with it low at slow 125 C) and cite it.

## Grading (`python -m lessonfab.grade lab4 GEN`)
The checks of labs 1-3 (the generator runs, a GDS with the right top cell, kit layers
only, boundary on the template, pins on the grid, the rule table as the deck, DRC between
taps, LVS against `cfglat_x1.cdl`, 12 devices counted in the layout, abutment with the
reference cells, function after extraction at typ and slow against the Verilog model,
D -> Q within 1.25x the reference at typ), and lab 4's own (`lessonfab/grade/lab4.py`):

- **writes against the keeper (slow)**: a 1 ns WE pulse writes 1 over 0 and 0 over 1;
- **holds every state, static current (slow)**: every (WE, D, Q) state reached by a write and
  held 100 us, at most 10 nA;
- **answers the handout's question**: `answer.json` names a flip-flop whose chain kept every
  bit through both stops in `reports/lab4.md`, and cites it.

Fault cases the grader must catch (`tests/cases/lab4/`): WE and D swapped, the keeper's
feedback gate floating, QN missing, a keeper so strong the latch cannot be written at slow.

## What the chains showed (see the tables)
`cfgchain_tspc` already fails its load-and-write rows: tspc15_x1's Q is the dynamic stage's
own node, and a shift chain hangs the next flip-flop's pass gate (open while CLK is low)
and the latch's transmission gate on it; their charge and the latch's keeper move it. A
chain of such cells needs a buffer after every stage; `cfgchain_tgff` needs none.

## Measured (generated)
`reports/lab4.md`: cfglat_x1 beside sg13g2_dlhq_1 and sg13g2_dllrq_1 on one bench, the area
per configuration bit of the chain and the frame scheme beside FABulous's, the two chains
side by side, and the stopped-clock table.
