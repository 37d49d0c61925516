# tgffr_x1: a flip-flop with asynchronous active-low reset beside sg13g2_dfrbpq_1

Measured with one bench (lessonfab/report/ffcompare.py) on Magic C-only extracted netlists: ours, and the kit's sg13g2_dfrbpq_1 extracted from the kit's own GDS. CLK, D and RESET_B slew 0.174 ns (20-80 %), Q load 0.0234 pF for clock-to-Q and the clear arc (RESET_B falling to Q falling, CLK low), 5 fF for setup/hold, recovery/removal and energy. Setup/hold and recovery: clock-to-Q pushed out by 10 %; removal: the edge captures nothing (Q stays below 20 % VDD). 'kit Liberty' is the kit's own tables at the same point (interpolated).

### typ

| quantity | tgffr_x1 (ours) | sg13g2_dfrbpq_1 (our bench) | sg13g2_dfrbpq_1 (kit Liberty) |
|---|---|---|---|
| area um^2 | 37.09 | 48.99 | 48.99 |
| clock-to-Q rise ns | 0.4280 | 0.2972 | 0.2852 |
| clock-to-Q fall ns | 0.3926 | 0.2962 | 0.2721 |
| setup D rise ns | 0.0453 | 0.2056 | 0.1389 |
| setup D fall ns | 0.0793 | 0.1859 | 0.1291 |
| hold D rise ns | -0.0099 | -0.0651 | -0.0843 |
| hold D fall ns | 0.1043 | -0.0754 | -0.0516 |
| CLK capacitance fF | 2.60 | 2.54 | 2.77 |
| energy/cycle, D idle, fJ | 20.2 | 26.4 | - |
| energy/cycle, D activity 0.5, fJ | 31.8 | 45.0 | - |
| static power, mean of states after 100 us, pW | 310 | 505 | 511 |
| static current, worst state (1 us, 100 us), nA | 0.33 | 0.49 | - |
| RESET_B -> Q (clear) ns | 0.2675 | 0.3576 | 0.3548 |
| recovery RESET_B to CLK ns | -0.0038 | 0.2062 | 0.1450 |
| removal RESET_B to CLK ns | 0.0763 | -0.1590 | -0.1264 |
| RESET_B capacitance fF | 4.89 | 7.49 | 5.09 |

### slow

| quantity | tgffr_x1 (ours) | sg13g2_dfrbpq_1 (our bench) | sg13g2_dfrbpq_1 (kit Liberty) |
|---|---|---|---|
| area um^2 | 37.09 | 48.99 | 48.99 |
| clock-to-Q rise ns | 0.6663 | 0.4430 | 0.4223 |
| clock-to-Q fall ns | 0.5972 | 0.4498 | 0.4090 |
| setup D rise ns | 0.0754 | 0.3296 | 0.2225 |
| setup D fall ns | 0.1064 | 0.2913 | 0.1957 |
| hold D rise ns | -0.0096 | -0.0799 | -0.1305 |
| hold D fall ns | 0.1508 | -0.0744 | -0.0668 |
| CLK capacitance fF | 2.48 | 2.43 | 2.59 |
| energy/cycle, D idle, fJ | 16.3 | 21.3 | - |
| energy/cycle, D activity 0.5, fJ | 25.6 | 36.2 | - |
| static power, mean of states after 100 us, pW | 1603 | 2485 | 2384 |
| static current, worst state (1 us, 100 us), nA | 1.69 | 2.65 | - |
| RESET_B -> Q (clear) ns | 0.3845 | 0.5459 | 0.5250 |
| recovery RESET_B to CLK ns | -0.0053 | 0.3352 | 0.2328 |
| removal RESET_B to CLK ns | 0.1236 | -0.2488 | -0.1993 |
| RESET_B capacitance fF | 4.69 | 7.24 | 4.74 |

Targets (issue 14): area 0.76x sg13g2_dfrbpq_1 (at most 0.75x: not met); clock-to-Q at typ 0.4280 ns vs 0.2972 ns on the same bench, 1.44x (at most 1.10x: not met). Unmet ones are rows of reports/unmet.md.
