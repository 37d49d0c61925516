# Lab 7: a keeper sized for yield (tspc15_x1 under mismatch)

## Goal
Lab 3's `tspc15_x1` holds Q = 1 through a weak keeper, P4-P3-P7 (three PMOS in series,
gate QB), which the slave's pull-down N6-N5 must overpower every time Q falls. A keeper
that is too weak lets Q = 1 leak away while the clock stands still; one that is too
strong slows Q's fall, and under the kit's device mismatch some cells fall far later than
the nominal one. Size the storage island (the keeper and QB = !Q) so that the cell meets
a yield at slow, measured by Monte Carlo on your own layout's extraction.

## The yield you must meet
At slow (the kit's `mos_ss_mismatch` section of `cornerMOSlv.lib`, 1.08 V, 125 C), in
every one of the grader's 16 Monte Carlo samples (seeds 1-16, each device's threshold,
mobility, width and length drawn by the kit's mismatch models):
- the cell captures a seeded 24-bit pattern at 250 MHz;
- it keeps Q = 1 for 1 ms with the clock stopped low and with the clock stopped high
  (Q = 0 is held only dynamically in a TSPC cell: it is not asked);
- clock-to-Q, rise and fall, at CLK slew 0.174 ns and 23.4 fF: mean + 3 sigma (99.87 %
  of a normal spread) at most 1.25x the library's own slow clock-to-Q at that point
  (`lib/lessonfab_slow_1p08V_125C.lib`, the worse of rise and fall);

and the cell is no larger than the library's `tspc15_x1` (prBoundary area). 16 samples
without a failure bound each failure rate below 17 % only (one-sided 95 %): the grade is
a screen; `make montecarlo` runs 200 samples (below 1.5 %) on the library's cells.

## What you draw
Copy `stub.py` and fill in `storage_sizes()`: the widths in nm of the storage island,
`wn` for N7 and N8 (QB's pull-down on its clocked foot) and `wp` for the keeper P4-P3-P7
and QB's pull-up P8-P5. The islands are lab 3's (see its README for their order); the
router draws every wire. `python stub.py OUTDIR` writes `OUTDIR/tspc15_x1.gds` and
`OUTDIR/sizes.json`: the grader's schematic is `lessonfab/cells/cdl/tspc15_x1.cdl` with
your declared widths, so LVS fails a drawing that is not what you declared.

## What the grader checks
`python -m lessonfab.grade lab7 your_generator.py` runs every lab 3 check (sandbox,
limits, layers, pins, rule table, DRC between taps and abutted, LVS, 15 devices with 4
gates on CLK, function and capture after extraction at typ and slow, typ clock-to-Q
within 1.25x the reference) and then, on your extraction, the Monte Carlo benches of
`lessonfab/char/mcff.py` (`lessonfab/grade/keeper.py`): capture at 250 MHz, the clock
stop, clock-to-Q at 3 sigma, and the area. Each failing sample is named by its seed;
`python -m lessonfab.char.montecarlo --cells tspc15_x1 --corners slow --netlist
<your tspc15_x1_c.spice> -n 200` runs the full bench on your extraction, and
`--seeds S` repeats one sample alone.

Faults the grader must fail, each a test in `tests/test_lab7.py` with its case in
`tests/cases/lab7/`: a keeper 1.4x the reference's (`strong_keeper.py`: every nominal
check passes, the Monte Carlo clock-to-Q does not), a drawing wider than its
declaration (`undeclared_width.py`: LVS).

## What we measured (the grader's 16 samples, slow, clock-to-Q fall)
The storage island's PMOS width against the yield bound of 0.8005 ns (1.25 x 0.6404 ns):

| wp nm | typ clock-to-Q / reference | mean ns | sigma ns | mean + 3 sigma ns | verdict |
|---|---|---|---|---|---|
| 330 (reference) | 1.01x | 0.6009 | 0.0342 | 0.7036 | pass |
| 460 | 1.14x | 0.7094 | 0.0527 | 0.8676 | fails the Monte Carlo only |
| 560 | 1.24x | 0.8010 | 0.0705 | 1.0126 | fails the Monte Carlo only |
| 640 | 1.29x | 0.8405 | 0.0852 | 1.0962 | fails both |

A wider keeper makes Q's fall not only slower but more spread: sigma grows faster than
the mean, which only a Monte Carlo shows. Every width above keeps Q = 1 for 1 ms in every
sample; 330 nm is the least width whose contact sits on the diffusion track.

## How long grading takes
About 50-110 s on 8 cores (the Monte Carlo adds ~45 CPU s, its three benches side by
side); the whole grading is stopped after 420 s with a verdict.
