# Lab 5: routing cells of a fabric (cfgmux2_x1, with cfgmux4_x1 and sbtbuf_x2 beside it)

## Goal
Lay out `cfgmux2_x1`, the configured 2:1 multiplexer a routing fabric is built of, on the
lesson-fabric row, clean in the kit's DRC and LVS, passing the right input after
extraction at typ and slow, and plan its 4:1 sibling. You learn:
- why a transmission-gate (TG) multiplexer needs both polarities of its configuration
  bit, and what that costs in a layout with one metal: the two TGs' selects cross;
- two poly crossings our template offers: a **bar** on the middle track (a net's split
  gate halves joined under the Metal1 of the diffusion between them) and a **strap**
  (a net's bottom and top poly rails joined by a poly column in a free space);
- why a TG multiplexer that drives a wire ends in a **restoring stage**.

## The cells and the choices we made

| cell | circuit | select encoding | output |
|---|---|---|---|
| `cfgmux2_x1` (`lessonfab/cells/cdl/cfgmux2_x1.cdl`) | TG0 passes A0 to m while S = 0 (NMOS on SN, PMOS on S), TG1 passes A1 while S = 1 (NMOS on S, PMOS on SN) | one configuration bit in both polarities: S and SN, a configuration latch's Q and QN (cfglat_x1 of lab 4 offers both) | restored: xb = !m (400/560 nm), X = !xb (740/1120 nm, as inv_x1) |
| `cfgmux4_x1` (`cfgmux4_x1.cdl`) | a two-level TG tree: S0 picks within the pairs A0/A1 and A2/A3, S1 between the pairs | two **encoded** bits, each with its complement: S0/S0N, S1/S1N (two latches). One-hot (S0..S3 and four complements) would need four latches per multiplexer and eight select pins; encoded needs two latches and four pins, at the price of a second TG in series | the same restoring stage |
| `sbtbuf_x2` (`sbtbuf_x2.cdl`) | a tri-state driver: enb = !EN, pu = NAND(A, EN) on the output PMOS, pd = NOR(A, enb) on the output NMOS (one unstacked finger; EN = 0 turns both off). A stacked finger VSS-[ab]-[EN]-Z needs twice the width for the same drive: the stacked version (three fingers, 12 sites) was 1.43x sg13g2_ebufn_2's delay, this one is 11 sites and within 1.1x | EN, one configuration bit, active high; the cell makes enb itself so its enable and disable arcs are its own (one pin to time in OpenSTA) | Liberty `three_state : "!EN"` |

Why restore: a TG passes a full level but no current of its own; a wire of a few hundred
fF behind two TGs in series (cfgmux4) would be charged through their resistance, and
every multiplexer downstream would add more. The two inverters isolate the wire from
the TGs and give the next stage a sharp edge (measured in `reports/lab5.md`: the data
arc's delay at 23.4 fF is the TGs plus one small and one x1 inverter).
What the restoring stage does not hide: a data input drives the TG's diffusion and, through
the on TG, the first inverter's gate, so the driver of A0 sees more than a gate. The
report's "input fF" column puts each pin's capacitance beside the kit peer's, whose
multiplexers buffer their inputs: compare delays at the same load and then ask who pays
for the TG's charge.

How the select inputs are modelled (Liberty and Verilog): they are static configuration.
Each is an input pin with its measured capacitance and **no timing arc**; the function is
written with the true polarity (`(!S&A0)|(S&A1)`), the complement pin must carry its
inverse; the configured cells are `dont_use` (a fabric generator instantiates them, a
synthesis tool must not map logic onto them). The Verilog model makes X unknown when a
pair is not complementary. A timing engine sees the select pins as constants of the
configuration (set them with `set_case_analysis`, or leave them unconstrained).

## What you draw
Copy `stub.py` and fill in the part between `# BEGIN STUDENT` and `# END STUDENT` with
`build_grid` items (`lessonfab/draw/grid.py`): a `Strap("SN")`, the TG pair island with
its two `Split` columns, a `Space`, the two output inverters; `rails=("SN", "SN")` and
`bars=("S",)`. State widths only in `SIZES`, never coordinates. Run it:
`python stub.py OUTDIR` writes `OUTDIR/cfgmux2_x1.gds`.

Question (answer in your report, no code): **plan cfgmux4_x1.** Which devices, which
select encoding and why, which nets cross and which crossing (bar, rail, strap) each
takes, in what order the islands go, and what width you expect against
sg13g2_mux4_1 (38.10 um2). Then compare with the library's `cfgmux4_x1`
(`lessonfab/cells/switch.py`: two pairs sharing one S0 bar, S0N and S1N each on their
own rail pair with a strap, S1 on its own bar; 19 sites, 30.64 um2, 0.80x: the 0.5x goal
is not met, see `reports/unmet.md`).

## How it is graded
`python -m lessonfab.grade lab5 your_generator.py [--json result.json]` runs the lab 1
checks (layers, boundary, pins on the grid, the rule table as the deck, DRC between taps
with locations, LVS against the lab's own `cfgmux2_x1.cdl`, abutment in three rows with
the middle one flipped, function after extraction at typ and slow against the Verilog
model, SN driven as the inverse of S) and the delay A0 -> X at typ (slew 0.174 ns, load
23.4 fF) at most 1.25x the reference. Grading the reference solution took 355 s in the
main job (`reports/summary.md`) on 8 cores shared at load 20, where lab 3's took 311 s
(45 s on an idle machine): expect about a minute on an idle 8-core machine (not yet
measured idle).

Faults the grader must fail, each a test in `tests/test_lab5.py` with its case in
`tests/cases/lab5/`: the configuration bit S and the data input A0 swapped (fails LVS and
the function after extraction; CI's damage test does the same on the library cell,
`tests/test_damage.py`), TG0's PMOS gate on SN instead of S (LVS), the restoring stage
missing (LVS).
