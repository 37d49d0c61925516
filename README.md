# lesson-fabric

Graded transistor-level layout labs for the IHP SG13G2 130 nm open kit, on our own
cell library and our own dense row (3.36 um = 8 Metal1 tracks of 0.42 um, site
0.48 um). Every cell is generated with gdstk from one rule table transcribed from the
kit's DRC deck, and verified with the kit's own DRC and LVS.

## Two commands (fresh machine)

```
make          # set up (venv with gdstk, jinja2, pytest), rebuild every cell from source,
              # run the kit's DRC and LVS on each, write build/manifest.json and reports/summary.md
make test     # the test suite (what .ci/run calls): the main job, then every check, the
              # routed block and the graders' fault cases
make block    # the routed block alone, with the stock-kit comparison (see below)
```

`make` needs the kit in `$PDK_ROOT/ihp-sg13g2` and `$PYTHON_EXE` (a Python that
imports klayout, default `/opt/eda/bin/python3`) for the kit's `run_drc.py` and
`run_lvs.py`. A missing one is reported in one line. Jobs run in parallel, one per core.

## The flow (folder = step)

| step | where | what |
|---|---|---|
| rules | `lessonfab/rules.py`, `lessonfab/layers.py` | rule rows (deck name, json key, section, kind, layers, nm) and layer numbers; tests compare both with the kit's deck files |
| template | `lessonfab/template.py` | height, tracks, site, rail width, NWell/pSD edges, tie geometry, tap pitch from LU.a/LU.b; each row cites its rules |
| draw | `lessonfab/draw/` | integer-nm rectangles on the 5 nm grid (off-grid is an error when made), the row frame, shared-diffusion stacks and their Metal1 routing (`stack.py`), grid-routed cells with split gates and poly clock rails for flip-flops (`grid.py`, `route.py`), ties |
| cells | `lessonfab/cells/` | one generator per cell in a registry; hand-written CDL in `cells/cdl/`, Verilog in `cells/verilog/`; cell modules state device sizes only; logic and drive cells in `logic.py` |
| verify | `lessonfab/verify/` | kit `run_drc.py` (full deck, `--no_density`; never `--disable_extra_rules`) counted per rule from the .lyrdb; kit `run_lvs.py`, pass read from its log; damage helpers for negative tests |
| context | `lessonfab/context.py` | tap \| cell \| tap rows and the abutment array |
| pex | `lessonfab/verify/pex.py` | Magic (kit magicrc) C-only and RC netlists, port order from the CDL; characterisation reads C-only (RC double counts net cap, measured) |
| char | `lessonfab/char/` | ngspice benches (jinja2, `char/templates/`): 5x5 NLDM per arc and corner, leakage per state, pin capacitance; functional check against the Verilog model in Icarus |
| seq char | `lessonfab/char/sequential.py` | flip-flops: clock-to-Q, setup/hold by bisection (clock-to-Q pushed out 10 %, < 1 ps), energy, pin capacitance, leakage per state |
| grade | `lessonfab/grade/` | `python -m lessonfab.grade labN GEN [--json F]` or `--batch DIR`; stubs from solutions (`python -m lessonfab.grade.stub labs/labN/solution.py`) |
| report | `lessonfab/report/` | flip-flops beside the kit's on one bench (`reports/lab2.md`, and the table in `labs/lab2/README.md`); lab 3's flip-flops side by side (`reports/lab3.md`) |
| flow | `lessonfab/flow/` | an ORFS platform generated from our views into `build/platform/`, the block design generated from the registry, ORFS, sign-off (kit DRC/LVS), OpenSTA, simulation, `reports/block.md` |
| views | `lessonfab/views/` | Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C), LEF (SITE `lf_core` 0.48 x 3.36), Verilog with (fast:typ:slow) specify delays |
| build | `lessonfab/build.py` | the main job |

## Labs

- `labs/lab1/`: handout, `solution.py` (reference), `stub.py` (generated from it); graded by
  `python -m lessonfab.grade lab1 GEN`. Grading one submission takes about 30 s on 8 cores.
- `labs/lab2/`: tgff_x1, the static transmission-gate flip-flop: handout with its generated
  kit comparison, solution, stub; `python -m lessonfab.grade lab2 GEN`.
- `labs/lab3/`: tspc15_x1, the 15-transistor single-phase flip-flop rebuilt from
  `../shared/reference/001_85581764d2ef836f.txt` (section 3), with lrff_x1 (19 devices) and
  tgff_x1 beside it: handout with the table of circuit choices, solution, stub, and the
  sizing sweep (`python labs/lab3/sweep.py` writes `labs/lab3/sweep.md`);
  `python -m lessonfab.grade lab3 GEN` also counts devices and clock gates in the layout
  and requires capture at 250 MHz at typ and slow.
- Each lab's reference solution is graded alone at the end of `make`; the verdict and the
  time are in `reports/summary.md`. Fault cases (`tests/cases/labN/`) must fail on the
  right check: swapped pins or D/CLK, a floating keeper gate, an edited rule row, a
  generator that raises, loops, writes nothing, writes a wrong top cell or a foreign layer,
  or is not Python.
- A whole class: `python -m lessonfab.grade labN --batch submissions/ --csv scores.csv`
  (a process pool, progress per submission; a broken submission never stops the batch).
  On a cluster, one grader run per job (for example a Slurm array whose task i runs
  `python -m lessonfab.grade labN submissions/$i.py --json results/$i.json`), then collect
  the JSON files; each job needs the kit, the tools and this repository only.

## Logic and drive cells (issue 14)

`lessonfab/cells/logic.py` draws what a synthesised design maps onto, each beside its
kit peer: nand2_x1 (sg13g2_nand2_1), nor2_x1 (nor2_1), aoi21_x1 (a21oi_1), oai21_x1
(o21ai_1), xor2_x1 (xor2_1), xnor2_x1 (xnor2_1), nand2_x2 (nand2_2), nor2_x2 (nor2_2),
inv_x4 (inv_4), buf_x4 (buf_4), buf_x8 (buf_8). They are grid-routed (`draw/grid.py`)
with two additions: a poly bar on the gate track joining a multi-finger stage's gates
under other nets' Metal1 (`bars`), and supply contacts beside the rail when the NMOS fills
its band, so a wire passes over the supply column (`deep`).

- Arcs (`char/arcs.py`): every input. A unate input has one arc, characterised at the
  side state a single side-input change would block most often (one series path on, the
  slow case: aoi21's B1 with one of A1/A2 high). A non-unate input (xor2/xnor2's inputs)
  has one arc per sense; the Liberty gives each `when` and `sdf_cond`, then an
  unconditional `timing_sense : non_unate` group with the worse of the two, table point by
  table point (as the kit's Liberty does); the Verilog model has one state-dependent path
  (`if (B == 1'b0) (A => X)`) per sense. Leakage per input state.
- `tests/test_mapping.py`: Yosys `synth; dfflibmap; abc -liberty` maps ORFS's gcd
  (`$FLOW_HOME/designs/src/gcd/gcd.v`, read in place) onto `lib/`'s typ Liberty alone,
  with tgff_x1 as its flip-flop (the other flip-flops passed as dont_use: dfflibmap takes
  the smallest, and the dynamic single-phase ones keep their state only under their own
  clock limits); a copy of the Liberty without the multi-input cells fails.
- Figures against the kit (`lessonfab/report/logic.py`, a provider of `reports/unmet.md`,
  and a table in `reports/summary.md`): geomean area of every logic cell over its kit
  peer's (target 0.75x) and each cell's delay at typ (target 1.1x): the worst arc (every
  input, both senses) at 0.174 ns / 0.0234 pF from our Liberty beside the kit's Liberty.

## Row contract

Rows begin and end with a `tap` cell (logic cells keep NW.c/pSD.c only with a neighbour
or a tap beside them); taps at most 39.84 um apart; rows flip N/FS to share rails.

## Template choices

- Rails 0.28 um on Metal1, centred on the row edges (rows flip N/FS to share them).
- NMOS band 0.27-1.04 um, gate-contact track 1.26 um (track 3), NWell and pSD edge at
  1.35 um, PMOS band 1.66-2.88 um, pSD band top 3.18 um so a well tie centred on VDD
  stays clear of pSD (pSD.d1). See `template.ROWS` for each row and the rules it cites.
- Cells are tapless. The `tap` cell (3 sites) holds the only ties: an N+ well tie centred
  on the VDD rail and a P+ substrate tie inside the cell, both on the middle site's
  centre so abutted taps never merge contacts. Taps are at most 39.84 um apart
  (derived from LU.a/LU.b = 20 um).

## How cells are checked

- DRC: each cell between two taps (tap | cell | tap); tap, fill1 and fill2 also alone;
  an abutment array of 3 rows (middle row flipped), every cell beside every other
  (an Euler circuit over all ordered pairs), rows of 100 um with taps at the derived pitch.
- LVS: in the same tap-tied context, against a schematic made of each cell's
  hand-written CDL (the taps tie the bulk nets; cells without devices sit beside an
  inv_x1 so there is a circuit to compare).
- Negative tests (in `make test`), each on several cells: a Metal1 space cut 5 nm below
  M1.b is caught by DRC, a removed gate contact and a wrong W in the schematic by LVS;
  D and CLK swapped on every flip-flop and an inner node cut (buf_x2, the flip-flops) by
  both LVS and the function check after extraction (`tests/test_damage.py`); a LEF pin
  moved off its shape by the LEF/GDS check; halved Liberty delays by re-simulation; a
  row with taps too far apart by LU.b; a row of the rule table edited below the deck is
  named.

## Views in lib/ (committed)

`make` writes the views to `build/lib/`; `make lib` copies them into `lib/`. The tests
fail when the committed files differ from the regenerated ones: all text byte for byte,
numbers within 1 % (ngspice's results move in the last digits from run to run; run
`make && make lib` after changing a cell or a bench). Also checked in `make test`: every LEF pin equals its
GDS pin shapes (a moved pin is caught), OpenSTA and Yosys read each Liberty and OpenSTA
gives the table values back, one arc per cell re-simulated at a seed-chosen table point
agrees within 10 % (`python -m lessonfab.verify.resim lib/<lib> --seed N` replays it;
a copy with halved delays is caught), and each logic cell's extracted delay lies within
its Verilog model's delay at typ and slow.

## The routed block (`make block`)

`make block` generates an ORFS platform for our library in `build/platform/lessonfab` (tap
pitch from `template.TAP_PITCH`, Metal1 followpins on our rails, 0.42/0.48 um tracks, the
kit's tech files copied at build time; nothing from the kit is committed) and runs ORFS
from Verilog to a merged GDS on `lf_core` with `tests/cases/block/block.v`, generated from
the registry by `python -m lessonfab.flow.design` so that it uses every row cell
(flip-flops of each kind in shift registers and Johnson counters, logic cells after every
stage, ties loading flip-flops). Sign-off: the kit's run_drc.py (full deck, `--no_density`)
must report 0 errors; run_lvs.py must match a transistor netlist expanded from the routed
netlist (fillers included) with each cell's hand-written CDL (our cells are tapless, so
their bulk pins reach VDD/VSS only through the taps and are compared at the top); OpenSTA
on typ and slow with the SPEF reports WNS/TNS and clock-to-Q per flip-flop kind with no
unconstrained or unmapped cells; an Icarus testbench runs on the RTL and on the routed
netlist. The same RTL also goes through the stock ihp-sg13g2 platform with the kit's cells
(cached in `build/`, `make block` only), for scale. `reports/block.md` holds the numbers.
`make test` runs the block without the stock run. A registered row cell missing from the
block or from `lib/` fails with a one-line fix (`make && make lib`, then
`python -m lessonfab.flow.design`).

Reports: `reports/summary.md` (area against the kit's sg13g2_stdcell cells, DRC, LVS,
uniqueness, grading times), `reports/lab2.md`, `reports/lab3.md`, `reports/block.md`.
Reference documents live in `../shared/reference` (see its INDEX.md).
