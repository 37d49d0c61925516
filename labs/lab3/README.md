# Lab 3: single-phase clocked flip-flops (tspc15_x1, with lrff_x1 and tgff_x1 beside it)

## Goal
Lay out `tspc15_x1`, a 15-transistor true single-phase clocked (TSPC) D flip-flop
rebuilt from the description in `../shared/reference/001_85581764d2ef836f.txt`
(section 3), on the lesson-fabric row, clean in the kit's DRC and LVS, capturing after
extraction at typ and slow, and measure what its few clocked devices buy against the
static `tgff_x1` of lab 2 and a 19-transistor single-phase cell, `lrff_x1`.

## The circuit and the choices we made
The paper names the devices and their roles but gives no netlist; read it, then the
schematic `lessonfab/cells/cdl/tspc15_x1.cdl` (device names as in the paper: N1, N2,
N5-N8, P1-P9; 6 NMOS, 9 PMOS, sg13_lv_nmos / sg13_lv_pmos).

Issue 12 measured the cell as issue 5 left it on a bench that reaches every (CLK, D, Q)
state as operation does (`lessonfab/char/static.py`): with CLK high its master node A,
written through the PMOS pass gate P1, floated between the rails and a half-on stack drew
4.3-4.7 uA (typ). The rule we re-connected it by: **a node that can float gates only PMOS;
every node that gates an NMOS (A, X, CLK) is driven in every state.** Then no state has a
half-on stack between the rails. The connections, each a choice where the paper leaves one:

| device | terminals (drain, gate, source) | choice | why |
|---|---|---|---|
| P1 | A, CLK, D | a PMOS pass gate from D into the master node A, two fingers (2.4 um) | the paper's isolation device: while CLK is high it cuts A from D. It passes a 0 only down to about \|Vtp\|, and it has to overpower A's keeper to write one: with one 1.2 um finger the schematic reaches 0.53 GHz at slow, with two 0.78 GHz (`sweep.md`); an earlier connection with a three-PMOS keeper missed 250 MHz at slow with one finger |
| P2, N1 | X, A, VDD / X, A, VSS | X = !A, static | X gates NMOS (N6, N7), so it is driven in every state. P2 (1.2 um) four times N1 puts the inverter's threshold above the low level P1 leaves on A |
| N7 | A, X, VSS | A's keeper for 0 | completes the 0 P1 leaves near \|Vtp\| and holds it while CLK is high |
| P3, P4, P6, P7, P5 | A..VDD, gates X, X, X, X, Y | A's keeper for 1: five minimum PMOS in series, the top one gated by Y | a long, weak pull-up (the template has one gate length, so length is made by stacking): it holds A high against leakage yet lets P1 write a 0. Its top device on Y (X sampled while CLK is high) uses the paper's ninth PMOS where it costs no wire |
| N2 | Y, CLK, X | passes X into Y while CLK is high | the paper's clocked N2 |
| N8 | QB, CLK, X | passes X into QB while CLK is high; two fingers, 2x N2 | the paper's widened N8: it pulls QB down against P8 when a 1 is captured |
| P9 | Q, QB, VDD | Q's pull-up | Q = !QB while CLK is high, and it keeps Q = 1 while CLK is low |
| N5, N6 | Q, CLK, m5 / m5, X, VSS | Q's pull-down: N5 (two fingers, 2x N2) on Q over N6 | the paper's widened N5: it pulls Q down against P9 (QB only reaches VDD - Vt through N8). N5 sits on Q, N6 on VSS: with the clocked device at VSS, CLK's fall pulled the floating Q below -0.12 V at fast (measured) |
| P8 | QB, Q, VDD | restores QB to VDD once Q is 0 | so P9 is fully off with Q = 0 and no state draws current through N5-N6 |

Four gates sit on CLK (P1, N2, N5, N8), as the paper states. The paper's "only four NMOS
transistors directly driven by the clock" contradicts its own list (three NMOS and P1); we
follow the list. N5 and N8 are drawn as two fingers each on the CLK poly rail (the kit's
LVS combines parallel fingers into one device of their summed width, so the layout still
counts 15 devices), N2 as one: the widest NMOS under that rail is 460 nm, so a wider band
could not have carried them on it.

What stays dynamic (measured, `reports/lab3.md`): while CLK is low, Y, QB and Q are held
by nothing but their own charge. Q = 1 is held by P9 from the floating-low QB; Q = 0 has no
pull-down (N5 is off). Every such node gates only PMOS, so a drift costs the state, never
current. The static-current table and the clock-stop table show which states go and when;
the cell is marked `dont_use` in the Liberty (Yosys `dfflibmap` then maps onto a static
flip-flop), and a block that wants it instantiates it on purpose.

`lrff_x1` (`lessonfab/cells/cdl/lrff_x1.cdl`, 19 devices): Lin et al., IEEE TVLSI
25(11), 2017 is the source design of the LRFF family, but its netlist is not available to
us. `lrff_x1` is our own 19-transistor single-phase flip-flop of that family: tspc15_x1's
master (P1, the inverter, the keepers, now a four-PMOS stack) and a static slave in place of
the floating Y and QB: N4 passes X into QB, N5 over N6 pulls S down, and S and QB are a latch
of cross-coupled inverters whose pull-ups are two minimum PMOS in series (weak enough for
N4 and N5-N6 to write); Q = !QB is buffered. Three gates on CLK (P1, N4, N5). Every node
is driven in every state, so it keeps its state with the clock stopped at either level.

## Sizing for sg13_lv
The paper's sizes are for 45 nm at 1 V; ours are 130 nm at 1.2 V. `labs/lab3/sweep.py`
sweeps P1 (one finger or two), P2 and the clocked feet N5 and N8 (one 460 nm finger or two
of 330 nm) on the schematic and reports, for each point, capture at 250 MHz at typ, slow
and fast and the highest clock captured at typ and slow: `labs/lab3/sweep.md`. The layout
uses widths from its passing region, on the template's bands.

## Limits found by measurement
- Every flip-flop of the library takes a CLK edge of at most 0.33 ns (the Liberty's
  max_transition); lrff_x1 is characterised up to 0.174 ns and tspc15_x1's Q up to
  0.0648 pF, the ranges kept from issue 5.
- tspc15_x1 is dynamic while CLK is low (above); lrff_x1 and tgff_x1 are static.

## What you learn
- How a single-phase flip-flop's 15 devices line up along shared diffusions (the
  islands, an Euler order), with every clocked foot on one CLK poly rail.
- Local routing by hand: you draw the keeper's Metal1, net `QB` (the output of
  QB = !Q to the three keeper gates P4, P3, P7), on the router's grid; the router
  routes the rest around your wire. A wire to the wrong place is your wrong
  connection, named by LVS.

## What you draw
Copy `stub.py` and fill in the part between `# BEGIN STUDENT` and `# END STUDENT` with
islands of `Diff`, `Gate` and `Split` columns for `build_grid` (see
`lessonfab/draw/grid.py`), widths only in `SIZES`, and `Wire("QB", path)` paths of grid
nodes (half-column from `columns(islands)`, track by name). Run it:
`python stub.py OUTDIR` writes `OUTDIR/tspc15_x1.gds`.

## What the grader checks
`python -m lessonfab.grade lab3 your_generator.py [--json result.json]` runs every lab 1
check (sandbox, reference files, limits, layers, boundary, pins with Via1 access, the
rule table, one DRC run between taps and abutted, LVS against the lab's own
`tspc15_x1.cdl`, function after extraction at typ and slow) and in addition:
- devices and clock gates counted in the layout (the kit's LVS extraction): 15 devices,
  6 NMOS, 9 PMOS, exactly 4 gates on CLK (3 NMOS, 1 PMOS);
- N5 and N8 each at least 1.5x the width of N2 in the layout (the LVS-extracted netlist,
  fingers summed; N5 is the clocked NMOS on Q, N8 the one whose other node a PMOS gated
  by Q pulls up), `lessonfab/grade/seqchecks.py`;
- capture of a seeded 24-bit pattern at 250 MHz after extraction, at typ and slow;
- static current after extraction in every (CLK, D, Q) state, each reached by a capture
  sequence and held 1 us and 100 us: at most 2 nA at typ and 10 nA at slow;
- clock-to-Q at typ (CLK slew 0.174 ns, load 23.4 fF) at most 1.25x the reference.

Faults the grader must fail, each a test in `tests/test_grade_labs.py` with its case in
`tests/cases/lab3/`: D and CLK swapped, a keeper gate left floating, a rule-table row
edited below its rule, the hand-drawn wire stopping short, N8 left as wide as N2. The
static-current check is shown failing the cell as issue 5 left it (`tests/test_static.py`). A whole class:
`--batch submissions/ --csv scores.csv` (see lab 1's handout for a cluster).

## How long grading takes
About 60-90 s on 8 cores (the reference solution's time is in `reports/summary.md`;
goal: under 2 min). The whole grading is stopped after 300 s with a verdict.

## Results
`reports/lab3.md` (generated by `make`): the three flip-flops side by side after
extraction at typ and slow, the static current of every state beside the kit's
sg13g2_dfrbpq_1 on the same bench, the highest clock each captures at, how each holds its
state with the clock stopped for 1 ms at 125 C, and the paper's own 45 nm table as
context only. Figures not met are rows of `reports/unmet.md`.

<!-- BEGIN GENERATED: lab 3 figures -->
Measured by `make` after extraction (CLK slew 0.174 ns, Q load 0.0234 pF for clock-to-Q); tspc15_x1 as issue 5 left it: clock-to-Q 0.4165 / 0.3532 ns typ, 0.6399 / 0.6475 ns slow, microamps with CLK high (issue 12).

| figure | tspc15_x1 | lrff_x1 | tgff_x1 |
|---|---|---|---|
| area um^2 | 29.03 | 32.26 | 33.87 |
| static current, worst state, typ / slow nA | 0.25 / 1.63 | 0.27 / 1.73 | 0.25 / 1.54 |
| clock-to-Q rise / fall, typ ns | 0.364 / 0.325 | 0.374 / 0.428 | 0.363 / 0.364 |
| clock-to-Q rise / fall, slow ns | 0.529 / 0.491 | 0.559 / 0.651 | 0.556 / 0.551 |
| highest clock captured, typ / slow GHz | 0.91 / 0.54 | 0.77 / 0.51 | 0.81 / 0.65 |
| states kept with the clock stopped 1 ms (slow) | 3 of 4 | 4 of 4 | 4 of 4 |
<!-- END GENERATED: lab 3 figures -->
