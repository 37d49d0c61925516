# Lab 3: single-phase flip-flops beside tgff_x1, after extraction

Every number below is measured by the main job on Magic C-only extracted netlists (lessonfab/report/ffcompare.py for timing, energy and leakage; lessonfab/char/capture.py for the highest clock and the clock stop). CLK and D slew 0.174 ns (20-80 %), Q load 0.0234 pF for clock-to-Q, 5 fF for setup/hold, energy and the capture benches. Setup/hold criterion: clock-to-Q pushed out by 10 %. Highest clock: a seeded 24-bit pattern with D moving a quarter period after each rising edge, every sample of Q within 10 % of its rail. Device counts come from the kit's LVS extraction of the layout, not from the schematic. The last two rows are the ranges each cell is characterised over (its Liberty's max_transition on CLK and max_capacitance on Q): beyond them the single-phase cells fail, measured (see lessonfab/cells/__init__.py). Energy per cycle is drawn from the cell's VDD pin; the rows after it add what the clock's driver spends on the CLK pin (C_CLK x VDD^2), so that cells clocking gates directly and cells with their own clock inverters compare fairly. 'leakage' is the mean static supply current over the (CLK, D, Q) states after 300 ns: in a single-phase cell a dynamic node left floating drifts, and a half-on stack then draws current in the clock-high states (lessonfab/char/sequential.py leakage()).

## typ

| quantity | tspc15_x1 | lrff_x1 | tgff_x1 |
|---|---|---|---|
| transistors (extracted layout) | 15 | 19 | 22 |
| gates on CLK (extracted layout) | 4 | 3 | 2 |
| area um^2 | 22.58 | 27.42 | 33.87 |
| clock-to-Q rise ns | 0.4168 | 0.4412 | 0.3633 |
| clock-to-Q fall ns | 0.3488 | 0.5834 | 0.3644 |
| setup D rise ns | 0.1880 | 0.3806 | 0.0058 |
| setup D fall ns | 1.0295 | 0.1807 | 0.0670 |
| hold D rise ns | 0.1473 | 0.1415 | -0.0079 |
| hold D fall ns | -0.1158 | 0.2126 | 0.0997 |
| CLK capacitance fF | 4.96 | 3.48 | 2.53 |
| energy/cycle at 250 MHz, D idle, fJ | 0.3 | 0.0 | 19.2 |
| energy/cycle at 250 MHz, D activity 0.5, fJ | 15.9 | 17.7 | 30.2 |
| CLK driver's energy/cycle (C_CLK x VDD^2), fJ | 7.1 | 5.0 | 3.7 |
| total at 250 MHz, D idle, fJ | 7.4 | 5.0 | 22.9 |
| total at 250 MHz, D activity 0.5, fJ | 23.0 | 22.7 | 33.9 |
| leakage (mean of states) pW | 209810 | 3015418 | 343 |
| highest clock captured GHz | 0.62 | 0.64 | 0.81 |
| slowest CLK edge characterised ns | 0.3294 | 0.174 | 0.3294 |
| largest Q load characterised pF | 0.0648 | 0.3 | 0.3 |

## slow

| quantity | tspc15_x1 | lrff_x1 | tgff_x1 |
|---|---|---|---|
| transistors (extracted layout) | 15 | 19 | 22 |
| gates on CLK (extracted layout) | 4 | 3 | 2 |
| area um^2 | 22.58 | 27.42 | 33.87 |
| clock-to-Q rise ns | 0.6404 | 0.6504 | 0.5555 |
| clock-to-Q fall ns | 0.6099 | 0.8787 | 0.5506 |
| setup D rise ns | 0.2157 | 0.5301 | -0.0000 |
| setup D fall ns | 1.8232 | 0.2458 | 0.0883 |
| hold D rise ns | 0.1489 | 0.2143 | -0.0048 |
| hold D fall ns | -0.1040 | 0.3199 | 0.1445 |
| CLK capacitance fF | 4.72 | 3.33 | 2.43 |
| energy/cycle at 250 MHz, D idle, fJ | 0.2 | 0.0 | 15.5 |
| energy/cycle at 250 MHz, D activity 0.5, fJ | 10.7 | 13.9 | 24.4 |
| CLK driver's energy/cycle (C_CLK x VDD^2), fJ | 5.5 | 3.9 | 2.8 |
| total at 250 MHz, D idle, fJ | 5.7 | 3.9 | 18.4 |
| total at 250 MHz, D activity 0.5, fJ | 16.2 | 17.8 | 27.2 |
| leakage (mean of states) pW | 75200 | 1633508 | 1395 |
| highest clock captured GHz | 0.35 | 0.48 | 0.65 |
| slowest CLK edge characterised ns | 0.3294 | 0.174 | 0.3294 |
| largest Q load characterised pF | 0.0648 | 0.3 | 0.3 |

## Holding state with the clock stopped (slow: mos_ss, 1.08 V, 125 C)

A value is captured, D then holds the opposite value, and the clock stands high or low for 1 ms before one more edge (which must capture D). 'lost within t': the first of the sample times 10 ns, 30 ns, 100 ns, ... at which Q was no longer within 10 % of its value.

| cell | clock stopped | Q held | after 1 ms | Q at the end V |
|---|---|---|---|---|
| tspc15_x1 | low | 0 | lost within 10 us | 1.080 |
| tspc15_x1 | low | 1 | kept | 1.092 |
| tspc15_x1 | high | 0 | lost within 10 us | 1.080 |
| tspc15_x1 | high | 1 | kept | 1.080 |
| lrff_x1 | low | 0 | kept | 0.000 |
| lrff_x1 | low | 1 | kept | 1.080 |
| lrff_x1 | high | 0 | kept | 0.000 |
| lrff_x1 | high | 1 | lost within 10 us | 0.001 |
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
