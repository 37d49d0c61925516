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
N5-N8, P1-P9; 6 NMOS, 9 PMOS, sg13_lv_nmos / sg13_lv_pmos). Where the description
leaves a connection open we chose:

| device | terminals (drain, gate, source) | choice | why |
|---|---|---|---|
| P1 | A, CLK, D | a PMOS pass gate from D into the master node A | the paper's P1 isolates the master while CLK is high; as a pass gate it does so without a second clocked device, and the NMOS budget (6, three of them clocked) leaves no NMOS for an input stage |
| N1, N2 | X, A, m2 / m2, CLK, VSS | X is pulled low through N1 in series with the clocked foot N2 | the paper's N1 in series with N2 holding X; X = !A is evaluated only while CLK is high, so X changes on the rising edge only |
| P2 | X, A, VDD | X's pull-up, one PMOS | A's low level through a PMOS pass gate is only about one threshold above 0 V, so P2 barely conducts; a stack of two (our first choice) left X too slow to rise in the low phase: 250 MHz failed at slow after extraction (`labs/lab3/sweep.md` shows the master's width sets the highest clock) |
| N6, N5 | Q, X, m5 / m5, CLK, VSS | Q = !X while CLK is high, on the clocked foot N5 | X only rises while CLK is low, so this stage holds while CLK is low (TSPC); N5 is one of the paper's clocked keepers |
| P9, P6 | k6, X, VDD / Q, X, k6 | Q's pull-up, two stacked | the stack halves the leakage into a held low Q (Q is low-held by leakage only while CLK is low) |
| P8, P5, N7, N8 | QB = !Q: P8-P5 up, N7 on the clocked foot N8 | the slave's storage with the keeper | the paper's P4, P5, N6, N7 as storage and N8 as a clocked keeper; QB drives the keeper |
| P7, P3, P4 | k4, QB, VDD / k3, QB, k4 / Q, QB, k3 | a weak keeper for Q high, three minimum PMOS in series | keeps Q high while CLK is low and X floats; the paper's ninth PMOS, P3, found its place here: three in series are weak enough for N6-N5 to overpower, with one gate length on the template |

N5 and N8, the paper's widened keepers, are 460 nm: the widest NMOS that fits under the
CLK poly rail, and as wide as N2 (the paper widens them against its other devices; on our
row every clocked NMOS hangs on that rail).

Four gates sit on CLK (P1, N2, N5, N8), as the paper states. The paper's
"only four NMOS transistors directly driven by the clock" contradicts its own list
(three NMOS and P1); we follow the list. Q is a storage node driven from inside the
cell (the paper has no output buffer), and the cell is dynamic: see the retention
table in `reports/lab3.md`.

`lrff_x1` (`lessonfab/cells/cdl/lrff_x1.cdl`, 19 devices): Lin et al., IEEE TVLSI
25(11), 2017 is the source design of the LRFF family, but its netlist is not available
to us. `lrff_x1` is our own 19-transistor single-phase flip-flop of that family: a
full-swing input stage and a shared clocked header P1, clocked feet N3 and N5 (three
gates on CLK), weak keepers on X and S built from two minimum devices in series, and a
buffered Q.

## Sizing for sg13_lv
The paper's sizes are for 45 nm at 1 V; ours are 130 nm at 1.2 V. `labs/lab3/sweep.py`
sweeps the widths of the master (P1-P3), the slave NMOS (N5-N8) and the keeper PMOS
on the schematic and reports, for each point, capture at 250 MHz at typ, slow and fast
and the highest clock captured at typ and slow: `labs/lab3/sweep.md`. The layout uses
widths from its passing region, on the template's bands.

## Limits found by measurement
- Every flip-flop of the library takes a CLK edge of at most 0.33 ns (the Liberty's
  max_transition): with a 0.64 ns edge at slow, tspc15_x1 no longer captures, because its
  pass gate P1 and its clocked feet conduct together through the slow edge.
- lrff_x1 takes at most 0.174 ns: at fast, with a 0.33 ns edge, its header P1 and its feet
  overlap the same way.
- tspc15_x1's Q is the dynamic stage's own node (the paper has no output buffer); at slow
  it does not reach its rail within the high phase into 0.18 pF, so it is characterised
  to 0.0648 pF (max_capacitance). Its setup for D falling is long (1.86 ns at slow): A is
  pulled low through a PMOS pass gate.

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
- capture of a seeded 24-bit pattern at 250 MHz after extraction, at typ and slow;
- clock-to-Q at typ (CLK slew 0.174 ns, load 23.4 fF) at most 1.25x the reference.

Faults the grader must fail, each a test in `tests/test_grade_labs.py` with its case in
`tests/cases/lab3/`: D and CLK swapped, a keeper gate left floating, a rule-table row
edited below its rule, the keeper wire stopping short of QB. A whole class:
`--batch submissions/ --csv scores.csv` (see lab 1's handout for a cluster).

## How long grading takes
About 60-90 s on 8 cores (the reference solution's time is in `reports/summary.md`;
goal: under 2 min). The whole grading is stopped after 300 s with a verdict.

## Results
`reports/lab3.md` (generated by `make`): the three flip-flops side by side after
extraction at typ and slow, the highest clock each captures at, how each holds its
state with the clock stopped for 1 ms at 125 C, and the paper's own 45 nm table as
context only.
