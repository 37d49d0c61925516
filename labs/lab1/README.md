# Lab 1: an inverter and the tap cell, rectangle by rectangle

## Goal
Draw `inv_x1` (Y = !A; NMOS 0.74 um, PMOS 1.12 um, L = 0.13 um) and the `tap` cell with
gdstk on the lesson-fabric row, clean in the IHP SG13G2 kit's own DRC and LVS, working
after extraction, abutting the library's cells.

## What you learn
- How a cell is made of rectangles on the kit's layers: Activ (N+ where there is no
  pSD), GatPoly, Cont, Metal1, pSD, NWell, Metal1 pin and text, prBoundary.
- Where every edge comes from: a rule of the kit's deck (`rule("Cnt_f")`, from
  `lessonfab/rules.py`) or a template choice derived from those rules
  (`T.N_ACTIV_BOT`, `T.DIFF_PITCH`, ... in `lessonfab/template.py`, each citing its
  rules). You never type a coordinate: edit a rule and your shapes move.
- Why a row works: shared rails, one NWell/pSD edge, tapless cells with a tap cell
  holding the well and substrate ties, pins a router can reach with a Via1.

## What you draw
Copy `stub.py` and fill in the three parts between `# BEGIN STUDENT` and
`# END STUDENT` with `Canvas.rect(layer, x0, y0, x1, y1, net=...)` and `Canvas.label`:
- `frame`: the VSS and VDD rails on Metal1, the NWell, the pSD band, the boundary;
- `pins`: each pin net's Metal1 repeated on Metal1 pin (8/2);
- `inv_x1`: the Activ bands, the gate, the contacts (packed with `T.CONT_PITCH`,
  `Cnt.c` inside the Activ, the straps `M1.b` from the rails), the straps, the gate
  contact on its poly pad on the gate track, A's and Y's labels on Via1 landings
  (a site centre `T.M2_OFFSET + k T.SITE`, a track `k T.TRACK`);
- `tap`: a well tie on the VDD rail and a substrate tie in pSD strapped to VSS.
Only the device sizes in `SIZES` are numbers; the only other numbers allowed in your
part are 0, 1 and 2 (a test checks the reference solution). `python stub.py OUTDIR`
writes `OUTDIR/inv_x1.gds` and `OUTDIR/tap.gds`.

## What the grader checks
`python -m lessonfab.grade lab1 your_generator.py [--json result.json] [--keep]`:
1. your generator runs in a sandbox (bubblewrap): everything but its output folder
   read-only, no network, 60 s, 2 GB, files of at most 2 MB; processes it leaves
   running fail it (and are killed);
2. the grader's reference files are unchanged since it started;
3. each GDS: one top cell of the right name, at most 20000 polygons, an area at most 3x
   the library cell's;
4. each cell: kit layers only, the boundary on the template, pins labelled on Metal1
   text over a pin shape on the grid, with room for a Via1 (0.19 um, enclosure
   0.01/0.05 um) on a grid point inside the pin's Metal1;
5. the rule table as the kit's deck says (a generator that edits a row is named);
6. one DRC run (full deck, no density): tap | inv_x1 | tap with your taps, your inverter
   abutted with the library's cells in three rows (middle flipped), your tap alone.
   Each violation is named with its rule, value, place in your cell and a likely fix,
   e.g. `Cnt.f: Cont to GatPoly space at (0.655, 0.71) um in inv_x1 (tap | inv_x1 | tap)
   is 0.08 um, rule 0.11 um; move the Cont and GatPoly shapes apart`;
7. LVS against the lab's own `inv_x1.cdl` (a mismatch names the nets and devices the
   comparison could not pair);
8. function after Magic extraction at typ and slow against the Verilog model (a failure
   names the input edge and the corner), and the delay at typ (slew 0.174 ns, load
   23.4 fF) at most 1.25x the reference.
A check that cannot run because an earlier one failed says so. DRC and LVS count only
when the tool completed (else an error naming its log). Exit 0 only when all pass.

## How long grading takes
About 30-70 s on 8 cores (the time of the reference solution is in
`reports/summary.md`; goal: under 1 min). The whole grading is stopped after 180 s
with a verdict.

## A whole class
`python -m lessonfab.grade lab1 --batch submissions/ --csv scores.csv` grades every
`*.py` in the folder in parallel; one broken submission never stops the batch. On a
cluster, run one grader per job (for example a Slurm array whose task i runs
`python -m lessonfab.grade lab1 submissions/$i.py --json results/$i.json`) and collect
the JSON files; each job needs the kit, the tools, bubblewrap and this repository.
