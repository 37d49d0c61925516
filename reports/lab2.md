# Lab 2: tgff_x1 beside the kit's flip-flops

Measured with one bench (lessonfab/report/ffcompare.py) on Magic C-only extracted netlists: ours, and the kit's cells extracted from the kit's own GDS. CLK and D slew 0.174 ns (20-80 %), Q load 0.0234 pF for clock-to-Q, 5 fF for setup/hold and energy; setup/hold criterion: clock-to-Q pushed out by 10 %. Energy per cycle from VDD at 250 MHz. Static power and current: each (CLK, D, Q) state reached by a capture sequence and held 100 us (lessonfab/char/static.py). 'kit Liberty' columns are the kit's own tables at the same point (interpolated).

### typ

| quantity | tgff_x1 (ours) | sg13g2_dfrbpq_1 (our bench) | sg13g2_dfrbpq_1 (kit Liberty) | sg13g2_dfrbp_1 (our bench) | sg13g2_dfrbp_1 (kit Liberty) |
|---|---|---|---|---|---|
| area um^2 | 33.87 | 48.99 | 48.99 | 52.62 | 52.62 |
| clock-to-Q rise ns | 0.3634 | 0.2972 | 0.2852 | 0.3347 | 0.3124 |
| clock-to-Q fall ns | 0.3644 | 0.2962 | 0.2721 | 0.3163 | 0.2870 |
| setup D rise ns | 0.0059 | 0.2056 | 0.1389 | 0.2020 | 0.1383 |
| setup D fall ns | 0.0671 | 0.1859 | 0.1291 | 0.1882 | 0.1316 |
| hold D rise ns | -0.0075 | -0.0651 | -0.0843 | -0.0617 | -0.0813 |
| hold D fall ns | 0.1005 | -0.0754 | -0.0516 | -0.0535 | -0.0499 |
| CLK capacitance fF | 2.54 | 2.54 | 2.77 | 2.54 | 2.80 |
| energy/cycle, D idle, fJ | 19.2 | 26.4 | - | 26.4 | - |
| energy/cycle, D activity 0.5, fJ | 30.2 | 45.0 | - | 47.2 | - |
| static power, mean of states after 100 us, pW | 263 | 505 | 511 | 565 | 567 |
| static current, worst state (1 us, 100 us), nA | 0.25 | 0.49 | - | 0.56 | - |

### slow

| quantity | tgff_x1 (ours) | sg13g2_dfrbpq_1 (our bench) | sg13g2_dfrbpq_1 (kit Liberty) | sg13g2_dfrbp_1 (our bench) | sg13g2_dfrbp_1 (kit Liberty) |
|---|---|---|---|---|---|
| area um^2 | 33.87 | 48.99 | 48.99 | 52.62 | 52.62 |
| clock-to-Q rise ns | 0.5556 | 0.4430 | 0.4223 | 0.5005 | 0.4636 |
| clock-to-Q fall ns | 0.5505 | 0.4498 | 0.4090 | 0.4823 | 0.4323 |
| setup D rise ns | -0.0005 | 0.3296 | 0.2225 | 0.3260 | 0.2214 |
| setup D fall ns | 0.0880 | 0.2913 | 0.1957 | 0.2945 | 0.1993 |
| hold D rise ns | -0.0046 | -0.0799 | -0.1305 | -0.0741 | -0.1247 |
| hold D fall ns | 0.1453 | -0.0744 | -0.0668 | -0.0462 | -0.0641 |
| CLK capacitance fF | 2.42 | 2.43 | 2.59 | 2.43 | 2.61 |
| energy/cycle, D idle, fJ | 15.5 | 21.3 | - | 21.3 | - |
| energy/cycle, D activity 0.5, fJ | 24.4 | 36.2 | - | 37.9 | - |
| static power, mean of states after 100 us, pW | 1372 | 2485 | 2384 | 2789 | 2634 |
| static current, worst state (1 us, 100 us), nA | 1.54 | 2.65 | - | 2.97 | - |

Goals (reported as measured): area 0.69x sg13g2_dfrbpq_1 (goal at most 0.60x: not met); clock-to-Q at typ 0.3644 ns vs 0.2972 ns on the same bench (goal no worse: not met).
