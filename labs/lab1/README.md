# Lab 1: an inverter on the lesson-fabric row

## Goal
Generate `inv_x1` (Y = !A; NMOS 0.74 um, PMOS 1.12 um, L = 0.13 um) with gdstk on the
lesson-fabric row template, clean in the IHP SG13G2 kit's own DRC and LVS, working
after extraction, and abutting the library's cells.

## Template and rules you use
- Row height 3.36 um (8 Metal1 tracks of 0.42 um), site 0.48 um, VDD/VSS rails on
  Metal1, NWell/pSD edge and device bands from `lessonfab/template.py` (each row cites
  the rule it satisfies; values come from the kit deck through `lessonfab/rules.py`).
- Cells are tapless: the `tap` cell holds the ties; rows begin and end with a tap.
- Pins on Metal1, labelled on Metal1 text (8/25), with a Via1 access point on a site
  centre (x = 0.24 + 0.48 k um) and a track (y = 0.42 k um).

## What to draw
Copy `stub.py` and fill in the part between `# BEGIN STUDENT` and `# END STUDENT`
using the drawing primitives in `lessonfab/draw/` (`Diff`, `Gate`, `Island`, `build`).
State device sizes only in `SIZES`; never type coordinates.
Run it: `python stub.py OUTDIR` writes `OUTDIR/inv_x1.gds`.

## How it is graded
`python -m lessonfab.grade lab1 your_generator.py [--json result.json]` runs your
generator in its own process (120 s, 2 GB) and then, each with a verdict and a message:
the GDS and its top cell, kit layers only, boundary and height on the template, pins
labelled on the grid, the rule table as the kit's deck says, DRC between two taps (per
rule, with locations), LVS against the lab's own `inv_x1.cdl`, abutment with the
reference cells in three rows (middle flipped), function after Magic extraction at typ
and slow against the Verilog model, and the delay at typ (slew 0.174 ns, load 23.4 fF)
at most 1.25x the reference. It exits 0 only when everything passes.

A whole class: `python -m lessonfab.grade lab1 --batch submissions/ --csv scores.csv`
grades every `*.py` in the folder in parallel; one broken submission never stops the
batch. On a cluster, run one grader per job (for example a Slurm array whose task i runs
`python -m lessonfab.grade lab1 submissions/$i.py --json results/$i.json`) and collect
the JSON files; each job needs the kit, the tools and this repository, nothing else.
