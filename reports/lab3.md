# Lab 3: single-phase flip-flops beside tgff_x1, after extraction

Every number below is measured by the main job on Magic C-only extracted netlists (lessonfab/report/ffcompare.py for timing, energy and leakage; lessonfab/char/capture.py for the highest clock and the clock stop). CLK and D slew 0.174 ns (20-80 %), Q load 0.0234 pF for clock-to-Q, 5 fF for setup/hold, energy and the capture benches. Setup/hold criterion: clock-to-Q pushed out by 10 %. Highest clock: a seeded 24-bit pattern with D moving a quarter period after each rising edge, every sample of Q within 10 % of its rail. Device counts come from the kit's LVS extraction of the layout, not from the schematic. The last two rows are the ranges each cell is characterised over and the widest CLK edge it was measured to capture with (its Liberty's CLK max_transition, lessonfab/char/pulse.py; the clock-to-Q table has a row there, setup/hold stop at the characterised edge) and its max_capacitance on Q: beyond that load the single-phase cells fail, measured (see lessonfab/cells/__init__.py). Energy per cycle is drawn from the cell's VDD pin; the rows after it add what the clock's driver spends on the CLK pin (C_CLK x VDD^2), so that cells clocking gates directly and cells with their own clock inverters compare fairly. Static power and current come from the static-current bench (lessonfab/char/static.py): each (CLK, D, Q) state reached by a capture sequence (the opposite value stored first, D moving 2 ns before the capturing edge, then to its final value while CLK is high or after it fell), held 1 us and 100 us; current is the VDD pin's (nA), power that of every source (pW); the Liberty's leakage_power per state is the power after 100 us.

## typ

| quantity | tspc15_x1 | lrff_x1 | tgff_x1 |
|---|---|---|---|
| transistors (extracted layout) | 15 | 19 | 22 |
| gates on CLK (extracted layout) | 4 | 3 | 2 |
| area um^2 | 29.03 | 32.26 | 33.87 |
| clock-to-Q rise ns | 0.3635 | 0.3744 | 0.3634 |
| clock-to-Q fall ns | 0.3253 | 0.4280 | 0.3644 |
| setup D rise ns | 0.2890 | 0.2759 | 0.0059 |
| setup D fall ns | 0.5153 | 0.5347 | 0.0671 |
| hold D rise ns | 0.0433 | -0.3644 | -0.0075 |
| hold D fall ns | -0.2478 | -0.2686 | 0.1005 |
| CLK capacitance fF | 7.47 | 5.92 | 2.54 |
| energy/cycle at 250 MHz, D idle, fJ | -0.0 | 0.0 | 19.2 |
| energy/cycle at 250 MHz, D activity 0.5, fJ | 11.6 | 15.4 | 30.2 |
| CLK driver's energy/cycle (C_CLK x VDD^2), fJ | 10.8 | 8.5 | 3.7 |
| total at 250 MHz, D idle, fJ | 10.8 | 8.5 | 22.9 |
| total at 250 MHz, D activity 0.5, fJ | 22.4 | 24.0 | 33.9 |
| static power, mean of states after 100 us, pW | 156 | 206 | 263 |
| static current, worst state, nA | 0.25 | 0.27 | 0.25 |
| highest clock captured GHz | 0.91 | 0.77 | 0.81 |
| slowest CLK edge characterised (setup/hold) ns | 0.3294 | 0.174 | 0.3294 |
| widest CLK edge it captures with (measured, max_transition) ns | 2.5074 | 2.5074 | 2.5074 |
| largest Q load characterised pF | 0.0648 | 0.3 | 0.3 |

## slow

| quantity | tspc15_x1 | lrff_x1 | tgff_x1 |
|---|---|---|---|
| transistors (extracted layout) | 15 | 19 | 22 |
| gates on CLK (extracted layout) | 4 | 3 | 2 |
| area um^2 | 29.03 | 32.26 | 33.87 |
| clock-to-Q rise ns | 0.5285 | 0.5590 | 0.5556 |
| clock-to-Q fall ns | 0.4905 | 0.6505 | 0.5505 |
| setup D rise ns | 0.3677 | 0.3189 | -0.0005 |
| setup D fall ns | 0.9384 | 0.9610 | 0.0880 |
| hold D rise ns | 0.0578 | -0.1671 | -0.0046 |
| hold D fall ns | -0.2758 | -0.2959 | 0.1453 |
| CLK capacitance fF | 7.13 | 5.66 | 2.42 |
| energy/cycle at 250 MHz, D idle, fJ | 0.0 | 0.0 | 15.5 |
| energy/cycle at 250 MHz, D activity 0.5, fJ | 9.4 | 12.6 | 24.4 |
| CLK driver's energy/cycle (C_CLK x VDD^2), fJ | 8.3 | 6.6 | 2.8 |
| total at 250 MHz, D idle, fJ | 8.3 | 6.6 | 18.3 |
| total at 250 MHz, D activity 0.5, fJ | 17.8 | 19.2 | 27.2 |
| static power, mean of states after 100 us, pW | 950 | 1136 | 1372 |
| static current, worst state, nA | 1.63 | 1.73 | 1.54 |
| highest clock captured GHz | 0.54 | 0.51 | 0.65 |
| slowest CLK edge characterised (setup/hold) ns | 0.3294 | 0.174 | 0.3294 |
| widest CLK edge it captures with (measured, max_transition) ns | 2.5074 | 2.5074 | 2.5074 |
| largest Q load characterised pF | 0.0648 | 0.3 | 0.3 |

## Static current per state

The worst of the two holds (1 us, 100 us) and of the ways of reaching each state; the kit's sg13g2_dfrbpq_1 (RESET_B high) extracted from the kit's GDS, on the same bench. '(lost)': Q (or a state) was no longer within 10 % of its rail at one of the holds.

### typ (mos_tt, 1.2 V, 25 C)

| state | tspc15_x1 nA | lrff_x1 nA | tgff_x1 nA | sg13g2_dfrbpq_1 nA | tspc15_x1 pW | lrff_x1 pW | tgff_x1 pW | sg13g2_dfrbpq_1 pW |
|---|---|---|---|---|---|---|---|---|
| !CLK & !D & !Q | 0.0926 (lost) | 0.158 | 0.217 | 0.346 | 111 | 190 | 260 | 448 |
| !CLK & D & !Q | 0.0933 (lost) | 0.144 | 0.251 | 0.441 | 185 | 250 | 347 | 608 |
| CLK & !D & !Q | 0.135 | 0.159 | 0.24 | 0.366 | 173 | 208 | 299 | 498 |
| CLK & D & !Q | 0.135 | 0.158 | 0.24 | 0.428 | 284 | 319 | 338 | 584 |
| !CLK & !D & Q | 0.101 | 0.155 | 0.236 | 0.49 | 121 | 187 | 283 | 667 |
| !CLK & D & Q | 0.0666 | 0.117 | 0.181 | 0.396 | 152 | 218 | 238 | 521 |
| CLK & !D & Q | 0.246 | 0.266 | 0.232 | 0.394 | 305 | 325 | 290 | 532 |
| CLK & D & Q | 0.151 | 0.171 | 0.199 | 0.393 | 188 | 209 | 250 | 543 |

### slow (mos_ss, 1.08 V, 125 C)

| state | tspc15_x1 nA | lrff_x1 nA | tgff_x1 nA | sg13g2_dfrbpq_1 nA | tspc15_x1 pW | lrff_x1 pW | tgff_x1 pW | sg13g2_dfrbpq_1 pW |
|---|---|---|---|---|---|---|---|---|
| !CLK & !D & !Q | 0.818 (lost) | 0.97 | 1.25 | 2.06 | 884 | 1.05e+03 | 1.35e+03 | 2.23e+03 |
| !CLK & D & !Q | 0.792 (lost) | 0.878 | 1.54 | 2.65 | 914 | 1.05e+03 | 1.68e+03 | 2.88e+03 |
| CLK & !D & !Q | 0.948 | 0.971 | 1.41 | 2 | 1.02e+03 | 1.05e+03 | 1.52e+03 | 2.17e+03 |
| CLK & D & !Q | 0.706 | 0.729 | 1.35 | 2.46 | 1.5e+03 | 1.54e+03 | 1.69e+03 | 2.67e+03 |
| !CLK & !D & Q | 0.733 | 0.939 | 1.33 | 2.53 | 791 | 1.01e+03 | 1.44e+03 | 2.74e+03 |
| !CLK & D & Q | 0.545 | 0.678 | 1.06 | 2.24 | 648 | 814 | 1.16e+03 | 2.43e+03 |
| CLK & !D & Q | 1.63 | 1.73 | 1.21 | 2.22 | 1.76e+03 | 1.86e+03 | 1.31e+03 | 2.41e+03 |
| CLK & D & Q | 0.699 | 0.794 | 0.943 | 2.34 | 748 | 855 | 1.02e+03 | 2.54e+03 |

## Holding state with the clock stopped (slow: mos_ss, 1.08 V, 125 C)

A value is captured, D then holds the opposite value, and the clock stands high or low for 1 ms before one more edge (which must capture D). 'lost within t': the first of the sample times 10 ns, 30 ns, 100 ns, ... at which Q was no longer within 10 % of its value.

| cell | clock stopped | Q held | after 1 ms | Q at the end V |
|---|---|---|---|---|
| tspc15_x1 | low | 0 | lost within 10 us | 1.080 |
| tspc15_x1 | low | 1 | kept | 1.038 |
| tspc15_x1 | high | 0 | kept | 0.000 |
| tspc15_x1 | high | 1 | kept | 1.080 |
| lrff_x1 | low | 0 | kept | -0.000 |
| lrff_x1 | low | 1 | kept | 1.080 |
| lrff_x1 | high | 0 | kept | 0.000 |
| lrff_x1 | high | 1 | kept | 1.080 |
| tgff_x1 | low | 0 | kept | 0.000 |
| tgff_x1 | low | 1 | kept | 1.079 |
| tgff_x1 | high | 0 | kept | 0.000 |
| tgff_x1 | high | 1 | kept | 1.080 |

What this means for lab 4 (configuration storage, clocked only while loading): a configuration cell must hold its bit with the clock stopped at either level for as long as the fabric runs. Only a cell that keeps every row above qualifies; a dynamic TSPC node leaks away in microseconds at 125 C.

## The paper's own figures (context only, not measured here)

Quoted from ../shared/reference/001_85581764d2ef836f.txt, Table 2 (gpdk 45 nm, 1 V, 250 MHz, Cadence Virtuoso). Different process, supply and sizing: these are not comparable with the tables above.

| Flip Flops | TCFF [5] | LRFF [1] | ADTFF [6] | Proposed Flip Flop Circuit |
|---|---|---|---|---|
| Number of Transistors | 21 | 19 | 18 | 15 |
| Average Power(μw) | 2.43 | 2.32 | 1.96 | 1.40 (28% better) |
| Clock- Output delay(ps) | 144.17 | 138.63 | .83.94 | 29.9 (64% better) |
| Layout Area(μm) ² | 31.56 | 30.42 | 28.61 | 24.21 (15%better) |
