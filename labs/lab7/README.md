# Lab 7: a keeper sized for yield (tspc15_x1 under mismatch)

## Goal
Lab 3's `tspc15_x1` (`lessonfab/cells/cdl/tspc15_x1.cdl`, the circuit of issue 12) holds
its state through keepers that every write must overpower. The master node A is written
by P1 from D while CLK is low and kept, while CLK is high, by N7 (a 0) and by a long weak
pull-up of five minimum PMOS in series, P3-P4-P6-P7 gated by X and P5 gated by Y (a 1).
In the slave, P8 restores QB to VDD once Q = 0; when a 1 is captured, N8 must pull QB
down against P8 before P9 can raise Q. A keeper that is too weak lets a state leak away
while the clock stands still; one that is too strong slows the write it fights, and under
the kit's device mismatch some cells are far slower than the nominal one, or are not
written at all. Size the keeper island so that the cell meets a yield at slow, measured
by Monte Carlo on your own layout's extraction.

## What you size
The keeper island `tspc_keep` (`lessonfab/cells/tspc.py`, `tspc_islands()`), two widths
in nm on the 5 nm grid:
- `wn`: N7 (completes and keeps A = 0), N6 and the clocked foot N5, Q's pull-down (N5 is
  drawn as two fingers of `wn`: one device of 2x `wn` in the schematic);
- `wp`: the keeper of A = 1 (P3 P4 P6 P7 P5) and P8 (restores QB from Q = 0).

Every other island keeps the library's widths. `wn` can be at most 460 nm (the widest
NMOS under the CLK poly rail); 330 nm is the reference for both.

## The yield you must meet
At slow (the kit's `mos_ss_mismatch` section of `cornerMOSlv.lib`, 1.08 V, 125 C), in
every one of the grader's 16 Monte Carlo samples (seeds 1-16, each device's threshold,
mobility, width and length drawn by the kit's mismatch models):
- the cell captures a seeded 24-bit pattern at 250 MHz (Q within 10 % of its rail at the
  end of every clock phase);
- it keeps Q = 0 and Q = 1 for 1 ms with the clock stopped high, the states this circuit
  holds statically (with the clock low Q is dynamic by design, lab 3's README: not asked);
- clock-to-Q, rise and fall, at CLK slew 0.174 ns and 23.4 fF: mean + 3 sigma (99.87 %
  of a normal spread) at most 1.25x the library's own slow clock-to-Q at that point
  (`lib/lessonfab_slow_1p08V_125C.lib`, the worse of rise and fall: 1.25 x 0.5285 ns =
  0.6606 ns);

and the cell is no larger than the library's `tspc15_x1` (prBoundary area). 16 samples
without a failure bound each failure rate below 17 % only (one-sided 95 %): the grade is
a screen; `make montecarlo` runs 200 samples (below 1.5 %) on the library's cells.

## What you draw
Copy `stub.py` and fill in `storage_sizes()`: `{"wn": nm, "wp": nm}`. The islands are the
library's (lab 3's README explains their order); the router draws every wire.
`python stub.py OUTDIR` writes `OUTDIR/tspc15_x1.gds` and `OUTDIR/sizes.json`: the
grader's schematic is `lessonfab/cells/cdl/tspc15_x1.cdl` with your declared widths
(fingers x width), so LVS fails a drawing that is not what you declared.

## What the grader checks
`python -m lessonfab.grade lab7 your_generator.py` runs every lab 3 check (sandbox,
limits, layers, pins, rule table, DRC between taps and abutted, LVS, 15 devices with 4
gates on CLK, function and capture at 250 MHz after extraction at typ and slow, typ
clock-to-Q within 1.25x the reference) and then, on your extraction, the Monte Carlo
benches of `lessonfab/char/mcff.py` (`lessonfab/grade/keeper.py`): capture at 250 MHz,
the clock stopped high, clock-to-Q at 3 sigma, and the area. Each failing sample is named
by its seed; `python -m lessonfab.char.montecarlo --cells tspc15_x1 --corners slow
--netlist <your tspc15_x1_c.spice> -n 200` runs the full bench on your extraction, and
`--seeds S` repeats one sample alone.

Faults the grader must fail, each a test in `tests/test_lab7.py` with its case in
`tests/cases/lab7/`: a keeper PMOS of 390 nm, 1.18x the reference's
(`strong_keeper.py`: every nominal check passes, the Monte Carlo clock-to-Q rise does
not), a drawing wider than its declaration (`undeclared_width.py`: LVS).

## What we measured (the grader's 16 samples at slow)
Each row is one grading (`python -m lessonfab.grade lab7`) of the reference solution with
the keeper island at the widths shown. Clock-to-Q is Q's rise, the worse of rise and fall
in every row where it was measured (the reference's fall: mean 0.4978 ns, sigma
0.0191 ns, mean + 3 sigma 0.5550 ns). Bound 0.6606 ns; typ clock-to-Q against the
reference's 0.3635 ns, bound 1.25x.

| wn nm | wp nm | typ clock-to-Q / reference | other nominal checks | Monte Carlo capture, clock stop (failing samples) | clock-to-Q rise mean / sigma / mean + 3 sigma ns | verdict |
|---|---|---|---|---|---|---|
| 330 | 330 (reference) | 1.00x | pass | 0, 0 | 0.5317 / 0.0288 / 0.6180 | pass |
| 330 | 350 | 1.03x | pass | 0, 0 | 0.5432 / 0.0234 / 0.6135 | pass |
| 330 | 370 | 1.08x | pass | 0, 0 | 0.5814 / 0.0506 / 0.7333 | fails the Monte Carlo only |
| 330 | 390 | 1.14x | pass | 0, 0 | 0.6203 / 0.0488 / 0.7666 | fails the Monte Carlo only (`strong_keeper.py`) |
| 330 | 410 | 1.20x | pass | 0, 0 | 0.6969 / 0.0646 / 0.8908 | fails the Monte Carlo only |
| 330 | 430 | 1.28x | pass | 0, 0 | 0.7511 / 0.0961 / 1.0394 | fails both |
| 330 | 460 | 1.44x | pass | 0, 0 | Q did not rise in 1 of 16 samples | fails both |
| 330 | 560 | 4.74x | function and capture fail at slow | 10, 5 (Q = 1 never written) | Q did not switch in 16 of 16 | fails both |
| 400 | 330 | 1.00x | capture fails at slow (Q = 0 at -0.11 V) | 16, 0 | 0.5226 / 0.0333 / 0.6225 | fails both |
| 460 | 330 | 0.98x | capture fails at typ and slow (Q = 0 at -0.13 / -0.12 V) | 16, 0 | 0.5237 / 0.0196 / 0.5826 | fails both |

What the rows show:
- `wp` sets how hard P8 holds QB up against N8 when a 1 is captured. A wider P8 makes
  Q's rise not only slower but more spread: from 330 to 410 nm the mean grows 1.31x and
  sigma 2.2x, so between 370 and 410 nm every nominal check passes and only the Monte
  Carlo fails. At 560 nm N8 loses to P8 at slow in the nominal cell and in 10 of 16
  samples: a 1 is not captured.
- `wn` does not slow anything (N5-N6 pull Q down; wider is faster), but N5 sits on Q and
  its gate is CLK: with CLK low Q = 0 has no pull-down, and CLK's fall couples through
  N5's gate overlap into the floating Q, pushing it below VSS by more than the capture
  check's 10 % (0.11-0.13 V at 400-460 nm). Even the library cell's Q = 0 dips 0.06-0.12 V
  below VSS at typ under mismatch (one of the first 8 samples of `make montecarlo` at typ
  fails its capture by this alone, at -0.121 V). 560 nm cannot be drawn (`LayoutError`:
  NMOS Activ too wide under the CLK rail).
- The clock stop (CLK high) failed only at wp = 560 nm, where the capture fails too.

## How long grading takes
About 55-70 s on 8 cores for the reference and every row above (the Monte Carlo adds
about 22 CPU s, its three benches side by side in about 9 s); the whole grading is stopped
after 420 s with a verdict.
