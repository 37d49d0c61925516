# Lab 2: tgff_x1 beside the kit's flip-flops

Measured with one bench (lessonfab/report/ffcompare.py) on Magic C-only extracted netlists: ours, and the kit's cells extracted from the kit's own GDS. CLK and D slew 0.174 ns (20-80 %), Q load 0.0234 pF for clock-to-Q, 5 fF for setup/hold and energy; setup/hold criterion: clock-to-Q pushed out by 10 %. Energy per cycle from VDD at 250 MHz. 'kit Liberty' columns are the kit's own tables at the same point (interpolated).

### typ

| quantity | tgff_x1 (ours) | sg13g2_dfrbpq_1 (our bench) | sg13g2_dfrbpq_1 (kit Liberty) | sg13g2_dfrbp_1 (our bench) | sg13g2_dfrbp_1 (kit Liberty) |
|---|---|---|---|---|---|
| area um^2 | 33.87 | 48.99 | 48.99 | 52.62 | 52.62 |
| clock-to-Q rise ns | 0.3633 | 0.2972 | 0.2852 | 0.3347 | 0.3124 |
| clock-to-Q fall ns | 0.3644 | 0.2962 | 0.2721 | 0.3163 | 0.2870 |
| setup D rise ns | 0.0058 | 0.2056 | 0.1389 | 0.2020 | 0.1383 |
| setup D fall ns | 0.0670 | 0.1860 | 0.1291 | 0.1883 | 0.1316 |
| hold D rise ns | -0.0079 | -0.0652 | -0.0843 | -0.0618 | -0.0813 |
| hold D fall ns | 0.0997 | -0.0761 | -0.0516 | -0.0541 | -0.0499 |
| CLK capacitance fF | 2.53 | 4.41 | 2.77 | 4.41 | 2.80 |
| energy/cycle, D idle, fJ | 19.2 | 26.4 | - | 26.4 | - |
| energy/cycle, D activity 0.5, fJ | 30.2 | 45.0 | - | 47.2 | - |
| leakage (mean of states) pW | 343 | 615 | 511 | 675 | 567 |

### slow

| quantity | tgff_x1 (ours) | sg13g2_dfrbpq_1 (our bench) | sg13g2_dfrbpq_1 (kit Liberty) | sg13g2_dfrbp_1 (our bench) | sg13g2_dfrbp_1 (kit Liberty) |
|---|---|---|---|---|---|
| area um^2 | 33.87 | 48.99 | 48.99 | 52.62 | 52.62 |
| clock-to-Q rise ns | 0.5555 | 0.4431 | 0.4223 | 0.5006 | 0.4636 |
| clock-to-Q fall ns | 0.5506 | 0.4499 | 0.4090 | 0.4825 | 0.4323 |
| setup D rise ns | -0.0000 | 0.3295 | 0.2225 | 0.3262 | 0.2214 |
| setup D fall ns | 0.0883 | 0.2908 | 0.1957 | 0.2943 | 0.1993 |
| hold D rise ns | -0.0048 | -0.0797 | -0.1305 | -0.0735 | -0.1247 |
| hold D fall ns | 0.1445 | -0.0749 | -0.0668 | -0.0460 | -0.0641 |
| CLK capacitance fF | 2.43 | 4.22 | 2.59 | 4.22 | 2.61 |
| energy/cycle, D idle, fJ | 15.5 | 21.3 | - | 21.3 | - |
| energy/cycle, D activity 0.5, fJ | 24.4 | 36.2 | - | 37.9 | - |
| leakage (mean of states) pW | 1395 | 2593 | 2384 | 2870 | 2634 |

Goals (reported as measured): area 0.69x sg13g2_dfrbpq_1 (goal at most 0.60x: not met); clock-to-Q at typ 0.3644 ns vs 0.2972 ns on the same bench (goal no worse: not met).
