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
              # routed block, lab 6's CI share (tests/test_lab6.py) and the graders' fault cases
make block    # the routed block alone, with the stock-kit comparison (see below)
make lab6     # lab 6: the fabric tile and ORFS's gcd, each through the kit's cells and ours,
              # flow B signed off with the kit's DRC and LVS; writes reports/lab6.md
```

`make` needs the kit in `$PDK_ROOT/ihp-sg13g2` and `$PYTHON_EXE` (a Python that
imports klayout, default `/opt/eda/bin/python3`) for the kit's `run_drc.py` and
`run_lvs.py`. A missing one is reported in one line. Jobs run in parallel, one per core.
`make setup` also installs bubblewrap (`apt-get install -y bubblewrap`, Debian's
package): the grader runs student code only inside it and says so in one line when
`bwrap` is missing.

## The flow (folder = step)

| step | where | what |
|---|---|---|
| rules | `lessonfab/rules.py`, `lessonfab/layers.py` | rule rows (deck name, json key, section, kind, layers, nm) and layer numbers; tests compare both with the kit's deck files |
| template | `lessonfab/template.py` | height, tracks, site, rail width, NWell/pSD edges, tie geometry, tap pitch from LU.a/LU.b; each row cites its rules |
| draw | `lessonfab/draw/` | integer-nm rectangles on the 5 nm grid (off-grid is an error when made), the row frame, shared-diffusion stacks and their Metal1 routing (`stack.py`), grid-routed cells with split gates and poly clock rails for flip-flops (`grid.py`, `route.py`); poly crossings for selects in both polarities: a bar on the middle track joining a net's split halves under other nets' Metal1, rail segments per net on each band, a strap joining a net's two rails (`grid.py` `bars`, `rails`, `Strap`); ties |
| cells | `lessonfab/cells/` | one generator per cell in a registry; hand-written CDL in `cells/cdl/`, Verilog in `cells/verilog/`; cell modules state device sizes only; logic and drive cells in `logic.py` |
| verify | `lessonfab/verify/` | kit `run_drc.py` (full deck, `--no_density`; never `--disable_extra_rules`) counted per rule from the .lyrdb; kit `run_lvs.py`, pass read from its log, a mismatch described from the comparison's cross-reference; a run counts only when it completed (exit status, each deck's completion line, every report database), under time and memory limits, else an error naming its log (a deck killed by SIGSEGV, which KLayout 0.30.8 does now and then with several threads, gets one new run that again counts only when it completes); damage helpers for negative tests |
| context | `lessonfab/context.py` | tap \| cell \| tap rows and the abutment array |
| pex | `lessonfab/verify/pex.py` | Magic (kit magicrc) C-only and RC netlists, port order from the CDL; characterisation reads C-only (RC double counts net cap, measured) |
| char | `lessonfab/char/` | ngspice benches (jinja2, `char/templates/`): 5x5 NLDM per arc and corner, leakage per state, pin capacitance; functional check against the Verilog model in Icarus |
| seq char | `lessonfab/char/sequential.py`, `lessonfab/char/static.py` | flip-flops: clock-to-Q, setup/hold by bisection (clock-to-Q pushed out 10 %, < 1 ps), energy, pin capacitance; static current per state, each (CLK, D, Q) state reached by a capture sequence and held 1 us and 100 us (also for latches); a cell that loses a state or draws > 10 nA is `dont_use` in the Liberty |
| clear char | `lessonfab/char/clear.py` | flip-flops with an asynchronous active-low clear (RESET_B): the clear arc RESET_B -> Q, RESET_B capacitance, recovery and removal to CLK (3 probes per ngspice run, to 2 ps), leakage in the clear states |
| Monte Carlo | `lessonfab/char/montecarlo.py`, `mcrun.py`, `mcbench.py`, `mcff.py`, `mclatch.py`, `mcmux.py`, `mcsearch.py`, `mcstats.py`, `sigmavt.py` | the kit's mismatch sections (`mos_tt_mismatch`, `mos_ss_mismatch`) on the extracted flip-flops, latches and configured multiplexers: clock-to-Q (D -> Q), setup per sample, capture at 250 MHz and at the highest characterised clock, the 1 ms clock stop at slow; per multiplexer configuration (selects held), A -> X delay and X following the selected input at 250 MHz; one seed per sample (`setseed`/`reset`), repeatable alone; `make montecarlo` writes `reports/montecarlo.md` (see "Monte Carlo") |
| grade | `lessonfab/grade/` | `python -m lessonfab.grade labN GEN [--json F] [--keep]` or `--batch DIR`; stubs from solutions (`python -m lessonfab.grade.stub labs/labN/solution.py`); see "The grader" |
| report | `lessonfab/report/` | flip-flops beside the kit's on one bench (`reports/lab2.md`, and the table in `labs/lab2/README.md`); lab 3's flip-flops side by side (`reports/lab3.md`); every lab 5 cell beside its kit peer on one bench, kit results cached per kit version (`reports/lab5.md`); targets not met (`reports/unmet.md`) |
| chain | `lessonfab/chain/` | lab 4's configuration-chain blocks (16 bits: a flip-flop shift chain and a cfglat_x1 per bit, tgff_x1 and tspc15_x1 versions): generated rows of tap \| cells \| tap wired on Metal2/Metal3, kit DRC and LVS (schematic from the cells' CDL), one flat C-only extraction simulated at typ and slow and with the clock stopped 1 ms high and 1 ms low at slow |
| latch char | `lessonfab/char/latch.py` | latches (ours and the kit's dlhq/dllrq on one bench): D and WE to Q/QN, setup/hold to WE closing and the least write pulse by bisection, one latch per ngspice run, static current per state reached by a write |
| flow | `lessonfab/flow/` | an ORFS platform generated from our views into `build/platform/`, the block design generated from the registry, ORFS, sign-off (kit DRC/LVS), OpenSTA, simulation, `reports/block.md` |
| views | `lessonfab/views/` | Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C), LEF (SITE `lf_core` 0.48 x 3.36), Verilog with (fast:typ:slow) specify delays |
| build | `lessonfab/build.py` | the main job |

## Cells for real designs (issue 14)

- `tgffr_x1` (lab 5, kit peer sg13g2_dfrbpq_1): tgff_x1's static master-slave flip-flop
  with an asynchronous active-low reset RESET_B (Q = 0 while RESET_B = 0). The master
  inverter is a NAND with RESET_B, the slave feedback has RESET_B in its pull-down and a
  PMOS on RESET_B pulls the slave node up, so both latches hold the reset in either clock
  phase (26 devices, `cells/cdl/tgffr_x1.cdl`). All twenty latch devices share one
  island (`cells/tgffr.py` says how the order was found). Liberty `ff` with
  `clear : "!RESET_B"`, recovery/removal on RESET_B, the clear arc on Q; Yosys
  `dfflibmap` maps `$_DFF_PN0_` onto it and OpenSTA times its reset checks
  (`tests/test_dfr.py`). The function check after extraction drives RESET_B (pulses
  with CLK high, with CLK low, and held across a rising edge). In the routed block its
  RESET_B is the block input `rst_n`.

## The antenna diode and the antenna check (issue 15)

`antenna` (`cells/antenna.py`, kind "antenna", 2 sites): an N+ Activ under the kit's
diode recognition layer (Recog diode), the kit's `dantenna` from the substrate to pin A,
0.75 x 0.77 um (`cells/cdl/antenna.cdl`, hand-written; the kit's LVS compares its area
and perimeter, a 2 % smaller schematic diode fails). Checked like every cell: kit DRC
between taps and in the abutment array, kit LVS, Magic extraction (C only: Magic's
extresist dies on the diode), and instead of a function check a device check at each
corner (one dantenna from VSS to A; A at VDD blocks, A 0.8 V below VSS conducts at least
100x more). LEF `CLASS CORE ANTENNACELL` with `ANTENNADIFFAREA` on A; Liberty without a
function, `dont_use`/`dont_touch`, A's capacitance measured on the extraction with the
kit's `diodes.lib` as a junction capacitor (AC at five biases across 0..VDD, charge-averaged:
0.73 / 0.93 / 0.68 fF typ/slow/fast, `char/antenna.py`) and its static power from every
source (the reverse current flows from the net driving A: 106 pW at typ with A high, 0 low);
an empty Verilog module. Our platform turns ORFS's antenna repair on
(`SKIP_ANTENNA_REPAIR = 0`, after global and after detailed routing): OpenROAD's
`repair_antennas` takes the LEF's ANTENNACELL macro. `make block` then runs
`check_antennas` on the routed `6_final.def` (tech LEF + our LEF, `flow/antenna.py`) and
records the net and pin violations and the diodes placed in `reports/block.md`; a
violation fails the block. The count is read only from a check that completed (its
ANT-0001/ANT-0002 lines and its return value), and `tests/test_block.py` runs the same
check with the kit's ratios divided by 1000 to see it fail. Placed diodes are in the LVS
schematic (the flat netlist keeps `D` devices).

## Clock limits and table monotonicity (issue 15)

`lessonfab/char/pulse.py`, one main-job stage `pulse` per flip-flop and corner (every probe
in one ngspice session, one flip-flop per probe, on the C-only extraction):
- **CLK max_transition** = the widest CLK edge (20-80 %, tanh) the cell still captures with:
  eight edges of that slew, D toggling in the middle of each high phase so four rising
  edges capture 0, 1, 0, 1 while D differs from Q in every phase; Q read before every edge
  (within 10 % of its rail). The kit's value (2.5074 ns, `sg13g2_dfrbpq_1` in the kit's
  Liberty) is probed first, then a log bisection to 2 % below a failure, and every kit
  index slew between the characterised range and the bound is probed too (pass/fail is
  not assumed monotone). Measured: tgff_x1, tspc15_x1, lrff_x1 and tgffr_x1 all capture
  with 2.5074 ns edges at typ, slow and fast (and at 0.6408 and 1.263 ns; lrff_x1 also at
  0.3294 ns), so every CLK pin states 2.5074 ns and no row enters `reports/unmet.md`
  (`lessonfab/report/clocklimits.py` is its provider: a flip-flop below the kit's value at
  a corner is a row). The issue-5 note that tspc15_x1 fails at 0.64 ns (slow) no longer
  holds for today's cell (the clock bench captures at 0.64 and 2.5 ns too).
- **Tables beyond 0.3294 ns**: linear extrapolation of the clock-to-Q table from its last
  two rows overstates the delay at 2.5 ns (tgff_x1 typ, 0.0234 pF: 1.066 vs 0.700 ns
  measured), which is optimistic for hold. So the clock bench runs one more row at the
  bound and the clock-to-Q, transition and power tables end at it (index_1 per cell);
  the capture bench's own clock-to-Q at the bound agrees with that row within 0.2 %
  (0.7005 vs 0.6997 ns). Setup/hold and recovery/removal stay characterised to 0.3294 ns
  CLK slew (0.174 ns for lrff_x1): beyond it an STA tool extrapolates them (not measured;
  what the capture bench shows is capture with D settled 1 ns + a whole edge from CLK).
  D keeps max_transition 0.3294 ns.
- **min_pulse_width** on CLK (rise_constraint: high pulse, fall_constraint: low pulse)
  and on RESET_B (fall_constraint, the clear pulse, cleared with CLK high and with CLK
  low): two pulses of width w (50 % to 50 %) must capture 1 and then 0 (clear Q = 1 twice);
  bisection to 1 ps, never below the pulse whose tanh edges do not overlap (4.35 x the
  slew, as cfglat_x1's write pulse); index: the constraint slews and the bound. Measured at
  0.0186 ns (high / low, ns): tgff_x1 0.161/0.113 typ, 0.258/0.179 slow, 0.105/0.081 fast;
  tspc15_x1 0.173/0.425, 0.285/0.872, 0.119/0.193; lrff_x1 0.219/0.457, 0.357/0.948,
  0.152/0.204; tgffr_x1 0.173/0.128, 0.278/0.205, 0.112/0.084, its clear pulse 0.108,
  0.161, 0.081. At 0.174 ns and wider the floor passes (0.758 ns at 0.174) except
  tspc15_x1's low pulse at slow (1.049 ns) and lrff_x1 (its table at 0.0966 ns: 0.421 ns
  and up). OpenSTA extrapolates the table below 0.0186 ns (an ideal clock asks tgff_x1
  for 0.089 ns high at typ): propagate the clock for this check.
- **Cost** (2 cores): the `pulse` stage 884 CPU s for 12 jobs (50-104 s each; the extra
  clock row at 2.5 ns is about a third). The 1 fF loads at a 2 ps step (below) cost
  +15 CPU s per flip-flop and corner on the clock bench (tgff_x1 fast, same machine:
  36.5 -> 51.9 s); the 15 flip-flop and latch characterisation jobs took 934 CPU s here
  against 724 s in the 8-core main build. The combinational 2 ps rows did not show:
  1162 CPU s for the 54 logic jobs here against 1275 s there. So about +1.1 k CPU s on a
  main job of 6476 CPU s, and the tests below about +185 CPU s (most of it re-simulating
  the drops at 1 ps: fast 111 s, typ 61 s).

**Input-slew monotonicity** (`tests/test_monotonic.py`, `lessonfab/verify/monotonic.py`):
every cell_rise/cell_fall/rise_transition/fall_transition table of the three built
Liberty files; a value that falls to the next slower input slew by more than twice the
bench's noise fails. Noise, measured as the largest difference between a production
bench and the same bench at a 1 ps largest step: 0.67 % (sbtbuf_x2's enable arc into 1 fF
at 2.507 ns, fast; xor2_x1 0.51 %, tgff_x1's clock bench 0.42 %, mux2_x1 0.40 %, nand2_x2
0.34 %), taken as 0.7 %: a drop beyond 1.4 % fails.
Bench bugs it found, fixed: the flip-flop clock bench, the latch bench and the clear bench
ran the 1 fF load at a 10 ps step, and Q's ~25 ps edge put its 20-80 % transition up to
1.2 ps off (tgff_x1 fast: 0.02499, 0.02391, 0.02449 ns against 0.02378 ns flat at 1 ps;
cfglat_x1 fell 10 % at fast): loads below 5 fF now run in a deck of their own at 2 ps
(0.16 % from the reference); the combinational rows took at least a 4 ps step, 2.2 % off
on mux2_x1's 16 ps transition into 1 fF at fast, now 2 ps (0.40 %). Drops the 1 ps
reference reproduces within the noise are the cell's own and pass only then (the test
re-simulates each one): nand2_x1/x2, inv_x2/x4 and sbtbuf_x2 EN into 1 fF at fast fall
5-28 % from 1.263 to 2.507 ns input slew (nand2_x2's switching threshold is 0.684 V of
1.32 V, DC sweep: a slow falling input reaches it before 50 %), xor2_x1's X transition into
1 fF falls 2-4 % from 0.0186 to 0.174 ns, tgffr_x1's Q rise transition into 1 fF 2-4 % from
0.3294 to 2.507 ns CLK slew. A table damaged 5 % below its faster neighbour (tgffr_x1's
clear arc, an inverter delay) is caught. Internal-power and constraint tables are not
checked: power falls from 0.0186 to 0.174 ns by up to 16 % on the inverters (not
investigated), and setup/hold may fall with slew.

## Labs

- `labs/lab1/`: inv_x1 and the tap cell drawn rectangle by rectangle: handout,
  `solution.py` (reference), `stub.py` (generated from it); graded by
  `python -m lessonfab.grade lab1 GEN`. Grading times are in `reports/summary.md`.
- `labs/lab2/`: tgff_x1, the static transmission-gate flip-flop: handout with its generated
  kit comparison, solution, stub; `python -m lessonfab.grade lab2 GEN`.
- `labs/lab3/`: tspc15_x1, the 15-transistor single-phase flip-flop rebuilt from
  `../shared/reference/001_85581764d2ef836f.txt` (section 3), with lrff_x1 (19 devices) and
  tgff_x1 beside it: handout with the table of circuit choices, solution, stub, and the
  sizing sweep (`python labs/lab3/sweep.py` writes `labs/lab3/sweep.md`);
  `python -m lessonfab.grade lab3 GEN` also counts devices and clock gates in the layout,
  checks N5 and N8 at least 1.5x N2 there, and requires capture at 250 MHz and static
  current under 2 nA (typ) / 10 nA (slow) in every state, after extraction.
- `labs/lab5/`: cfgmux2_x1, a configured transmission-gate 2:1 multiplexer (select bit S
  and its complement SN from a configuration latch's Q/QN, restoring output), with
  cfgmux4_x1 (two encoded bits S0/S0N, S1/S1N) and sbtbuf_x2 (tri-state driver, enable EN
  a configuration bit) beside it: handout with the circuit choices and the cfgmux4 plan
  question, solution, stub; `python -m lessonfab.grade lab5 GEN`. The configured cells
  are `dont_use` in the Liberty; their select pins carry capacitance and no timing arcs
  (static configuration); sbtbuf_x2's Z has `three_state : "!EN"` with enable and
  disable arcs, timed by OpenSTA in the main job. `reports/lab5.md` sets each lab 5 cell
  beside its kit peer (sg13g2_mux2_1, mux4_1, ebufn_2, ...) at typ and slow.
- `labs/lab6/`: a fabric tile (`tests/cases/lab6/tile`: LUT4 on cfglat_x1 latches, cfgmux4_x1
  input muxes, an output flip-flop, sbtbuf_x2, a configuration chain) and ORFS's gcd (read
  in place), each synthesised and routed on the kit's sg13g2_stdcell (flow A, stock ORFS
  platform) and on our library (flow B, our platform; static flip-flops only); every
  synthesised and routed netlist runs the design's testbench, flow B's GDS is signed off
  with the kit's DRC and LVS. `make lab6` (`lessonfab/flow/lab6.py`) writes
  `reports/lab6.md`: areas, cells by type and class, wire length, slack and TNS at typ and
  slow, power from each routed netlist's VCD, run times, B/A beside the EZ130 anchor (goal
  <= 0.65x area, <= 0.61x energy: rows of `reports/unmet.md` while above). No grader
  verdict: the handout asks for the differences cell by cell and one change measured.
  `make lab6 DESIGNS=name` runs one folder of `tests/cases/lab6` alone (its report in
  `build/lab6/`). CI (`tests/test_lab6.py`) runs flow B of the tile to sign-off and both
  syntheses of gcd (`python -m lessonfab.flow.lab6 --ci`, in `build/lab6/ci`).
- `labs/lab7/`: tspc15_x1's keeper island sized for a yield at slow: the student declares
  the keeper island's widths (`sizes.json`, the lab's schematic takes them) and the
  grader runs the Monte Carlo bench (16 samples, `mos_ss_mismatch`) on the student's
  extraction: capture at 250 MHz, and Q = 0 and Q = 1 kept 1 ms with the clock stopped
  high, in every sample (with the clock low Q is dynamic by design), clock-to-Q mean +
  3 sigma within 1.25x the library's slow clock-to-Q, area no larger than the library
  cell's (`lessonfab/grade/keeper.py`); `python -m lessonfab.grade lab7 GEN`.
- `labs/lab4/`: cfglat_x1, the static configuration latch (write enable WE, outputs Q and
  QN, 9 sites): handout with the question of which flip-flop should load a configuration
  that is kept with the clock stopped, solution, stub; `python -m lessonfab.grade lab4 GEN`
  also writes both values against the keeper at slow with a 1 ns pulse, holds every state
  100 us at slow under 10 nA, and checks the answer against `reports/lab4.md`.
- Each lab's reference solution is graded alone at the end of `make`; the verdict and the
  time are in `reports/summary.md`. Fault cases (`tests/cases/labN/`) must fail on the
  right check: swapped pins or D/CLK, a configuration bit swapped with a data input, a
  TG's PMOS gate on the wrong select polarity, a missing output stage, a floating keeper gate, an edited rule row, a
  hand-drawn wire stopping short, a generator that raises, loops, writes nothing, writes
  a wrong top cell or a foreign layer, or is not Python; and hostile ones
  (`tests/test_grade_sandbox.py`): one that edits a grader file, tampers with the lab's
  CDL, leaves a detached child, writes or arrays a million polygons, a pin no Via1 can
  reach, a DRC and LVS run that crash, a submission past the overall time limit: each
  fails on the right check in time, the checkout is unchanged and no process is left.
- A whole class: `python -m lessonfab.grade labN --batch submissions/ --csv scores.csv`
  (a process pool, progress per submission; a broken submission never stops the batch).
  On a cluster, one grader run per job (for example a Slurm array whose task i runs
  `python -m lessonfab.grade labN submissions/$i.py --json results/$i.json`), then collect
  the JSON files; each job needs the kit, the tools and this repository only.

## The grader (what it relies on)

- **Sandbox:** the student's generator runs under bubblewrap (`bwrap`, Debian package
  `bubblewrap`, installed by `make setup`): the whole file system read-only except its
  own output folder and a private 64 MB /tmp, no network, its own PID namespace,
  session and process group, limits on memory, CPU time and file size (the lab's). When
  it ends or its time runs out, the PID namespace ends and every process it started
  goes with it; one it leaves running fails it. Without `bwrap` the grader stops with
  one line naming the package.
- **Reference files:** our rule table, layers, template, CDL, Verilog, verification and
  characterisation code, the reference Liberty and the kit's decks, models and magicrc
  are hashed when the grader starts and checked before any check; a changed file
  refuses the grading (`grade/integrity.py`).
- **Limits:** a GDS at the generator's file-size limit, over the lab's polygon count
  (counted through references and arrays) or far above the library cell's area fails
  before any tool runs; DRC and LVS runs have their own time and memory limits; each
  submission has an overall time limit (`grade_limit_s`), after which every process it
  started is killed and the verdict names the stage it stopped in.
- **Completed tools only:** a DRC or LVS run that did not complete is an error naming
  its log, never a pass; the same code signs off the library and the routed block.
- **Messages:** DRC violations name the rule, its value, the measured value, the place
  in the student's cell (um) and a likely fix; LVS mismatches the nets and devices the
  comparison could not pair; function failures the input edge and the corner. A check
  that cannot run because an earlier one failed says so.
- Temporary work folders are removed unless `--keep`. Labs are `Lab` entries in
  `lessonfab/grade/labs.py`; a lab's own checks are functions in its `checks` field.
- Lab 1 is drawn with `Canvas.rect` from rules and template names; labs 2 and 3 plan
  the islands and draw one net's Metal1 by hand (`draw/grid.py`, `Wire`).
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

## Routing grid and pin access (issue 15)

- The grid (`template.ROUTING_TRACKS`, written into the platform's `make_tracks.tcl` and
  stated in the LEF's header as the same `make_tracks` lines): Metal1 horizontal tracks at
  y = 0 + k x 0.42 um (the cell's tracks, y = 0 on the VSS rail), Metal2 vertical tracks at
  x = 0.24 + k x 0.48 um (the site centres), from each cell's origin.
- A Via1 access point of a signal pin is a Metal2 track over a Metal1 track where a Via1
  (V1.a) with its Metal1 enclosure (V1.c all round, V1.c1 on two opposite sides: 0.21 x
  0.29 um either way round) lies inside the pin's Metal1, and its Metal2 landing keeps Mn.b
  from the cell's other Metal2 (none today). The generators give every pin a second one
  where the layout leaves room, with Metal1 only: the pin's landing runs on by one Metal2
  pitch along its track, or a second landing sits on another site centre over the net's
  own Metal1 (in grid cells also on the next track, joined by a stub along a column), each
  kept M1.b from other nets, M1_EDGE from the sides and without notches (`draw/grid.py`,
  `draw/stack.py`).
- `tests/test_access.py` counts the points per pin from `build/lib/lessonfab.lef` on the
  grid its header states (checked equal to the platform's) and fails naming a pin below 2
  that `views/access.py` `SHORT` does not list with its count; each listed pin is a row of
  `reports/unmet.md` ("pin access points >= 2 | measured N"). A damaged LEF
  (`tests/cases/access/short.lef`) shows a one-point pin, a pin short of the enclosure and
  a point taken by Metal2 are named. The grader's pin check (one point) uses the same code.

## How cells are checked

- DRC: each cell between two taps (tap | cell | tap); tap, fill1 and fill2 also alone;
  an abutment array of 3 rows (middle row flipped), every cell beside every other
  (an Euler circuit over all ordered pairs), rows of 100 um with taps at the derived pitch.
- LVS: in the same tap-tied context, against a schematic made of each cell's
  hand-written CDL (the taps tie the bulk nets; cells without devices sit beside an
  inv_x1 so there is a circuit to compare).
- Negative tests (in `make test`), each on several cells: a Metal1 space cut 5 nm below
  M1.b is caught by DRC, a removed gate contact and a wrong W in the schematic by LVS;
  D and CLK swapped on every flip-flop, cfgmux2_x1's S and A0 swapped, and an inner node cut (buf_x2, the flip-flops) by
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

## Verification cost (issue 11)

`make` records wall and CPU seconds of every job (DRC, LVS, extraction, function,
characterisation per corner, setup/hold, static current, kit benches, chains, grading)
and writes the stage table and the CPU per cell into `reports/summary.md`; the tests'
slowest durations are printed by `make test`; `tests/test_zz_budget.py` records the
whole CI run's CPU (main job, tests, routed block) and puts it in `reports/unmet.md`
while it is over the budget (2 cores x 30 min for 30 cells: 120 CPU s per cell).
What keeps it down, every check kept:
- `make test` reuses `build/` when it was built from the same sources (`build.source_key`);
  CI builds once. Kit cells on our benches are cached in `build/` keyed by the kit's files
  and the bench's code.
- One KLayout DRC run for every cell context, the lone tap and fill cells and the
  abutment array (`verify/drcbatch.py`); the tests' DRC cases share one batch too.
- One ngspice run per arc and slew row (all loads as instances), the 1 fF load at the
  fine time step and the loaded ones at a coarser one (`char/characterise.py`,
  measured within 0.3 %); the three-state bench one deck per row.
- The probes of every setup/hold, recovery/removal and latch search in one ngspice
  process (`char/spice.py` Session: only the sources change between probes; the same
  numbers as batch runs, `tests/test_spice.py`), each search from its neighbour's result.
- Jobs on every core this process may use (`sched_getaffinity`); the tests' long cases
  (damage, static benches, graders) side by side.

Measured (2026-12-17, 29 cells): `.ci/run` on a fresh clone under `taskset -c 0,1`, other
jobs on the machine's other cores: 621 tests passed in 77.7 min wall, 143 CPU-min (the main
job 57 min of it). The goal (30 min on 2 cores) is not met: the CPU row is in
`reports/unmet.md`. Since the last measurement (69.6 min, 28 cells) the clock-limit benches
(`pulse`, about 900 CPU s) and the monotonicity re-simulations (about 180 CPU s) were added.

## Monte Carlo (`make montecarlo`, issue 17)

`make montecarlo [N=200] [JOBS=nproc]` (after `make`: it reads `build/pex/`) runs every
flip-flop (`kind` "seq"), latch (`kind` "latch") and configured multiplexer (`kind` "logic"
with configuration inputs: cfgmux2_x1, cfgmux4_x1) of the registry on its extracted
netlist with the kit's mismatch sections, read in place: typ = `mos_tt_mismatch`, slow =
`mos_ss_mismatch` (process variation is a separate section, `mos_tt_stat`, that does not
combine with them as shipped: not included). Sample i is seed (1 + i): `setseed`, `reset`,
one transient, so `python -m lessonfab.char.montecarlo --cells C --corners slow --seeds S`
repeats a sample alone; `--netlist F` runs another extraction of one cell. Per cell and
corner: clock-to-Q (D -> Q for a latch), setup (searched per sample, same criterion as the
Liberty's), capture of a 24-bit pattern at 250 MHz and at the highest characterised clock,
and at slow the 1 ms clock stop; for a configured multiplexer, per configuration (one data
input selected, the selects DC sources held for the whole transient, the side state of
its characterised arc: `lessonfab/char/mcmux.py`), A -> X rise and fall at the Liberty's
reference point (slew 0.174 ns, 23.4 fF) and X following the selected input at 250 MHz
(the pattern's first 8 bits, every other data input carrying the complement; X within
10 % of its rail 2 ns after each data edge and at the end of each bit); the nominal
device on the same benches. The report gives
mean, sigma, mean + 3 sigma and worst, failure counts with their exact 95 % interval
(0 of 200 is "< 1.5 %"), the estimates against N, the ngspice CPU per bench, and PNG
histograms under `build/montecarlo/hist/`; `lessonfab/char/sigmavt.py` checks sigma-Vt of
a minimum device against the kit's formula. The tests run the CI size (12 samples at slow)
on damaged extractions (`tests/cases/montecarlo/damage.py`, which finds the keeper of
the node D is written into by its connections): tspc15_x1's keeper 2.3x wide and
cfglat_x1's 1.4x wide (write-ability at slow: some samples cannot be written while the
nominal device still writes) and lrff_x1's keeper cut from its node are all caught, the
intact cells pass; both multiplexers at the CI size have every configuration's delays
within 10 % of the characterised value (their mean within 3 %) and follow at 250 MHz in
every sample, while cfgmux2_x1 with the PMOS of A0's transmission gate removed (the
nominal device still passes, 1.5 ns) fails in some samples (3 of 12). The multiplexers
alone at N = 200, typ and slow: 644 CPU s (327 s on 2 jobs).

Reports: `reports/summary.md` (area against the kit's sg13g2_stdcell cells, DRC, LVS,
uniqueness, grading times), `reports/lab2.md`, `reports/lab3.md`, `reports/lab4.md`, `reports/lab5.md`,
`reports/dfr.md`, `reports/block.md`, `reports/lab6.md`, `reports/unmet.md`. The routed ORFS block uses the row cells of kinds
logic, seq and tie; cfglat_x1 (kind latch) is exercised in lab 4's own chain blocks.
Reference documents live in `../shared/reference` (see its INDEX.md).
