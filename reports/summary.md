# Library summary

Row height 3.36 um, site 0.48 um; kit sg13g2_stdcell rows are 3.78 um. DRC: the kit's run_drc.py, full deck without density, each cell between two taps (tap and fill also alone). LVS: the kit's run_lvs.py against the hand-written CDL, in the same tap | cell | tap context (the taps tie the bulk nets). Uniqueness: KLayout XOR of Activ, GatPoly and Metal1 against every sg13g2_stdcell cell, at every whole-site shift (lessonfab/verify/uniqueness.py); 0 would mean a copy.

| cell | sites | width um | area um^2 | DRC errors | LVS | kit peer | kit area um^2 | area ratio | least XOR vs any kit cell um^2 |
|---|---|---|---|---|---|---|---|---|---|
| inv_x1 | 3 | 1.44 | 4.84 | 0 | match | sg13g2_inv_1 | 5.44 | 0.89 | 4.38 (sg13g2_fill_1) |
| inv_x2 | 4 | 1.92 | 6.45 | 0 | match | sg13g2_inv_2 | 7.26 | 0.89 | 6.64 (sg13g2_fill_1) |
| buf_x2 | 6 | 2.88 | 9.68 | 0 | match | sg13g2_buf_2 | 9.07 | 1.07 | 9.34 (sg13g2_o21ai_1) |
| tiehi | 3 | 1.44 | 4.84 | 0 | match | sg13g2_tiehi | 7.26 | 0.67 | 4.19 (sg13g2_fill_1) |
| tielo | 3 | 1.44 | 4.84 | 0 | match | sg13g2_tielo | 7.26 | 0.67 | 3.80 (sg13g2_fill_1) |
| tgff_x1 | 21 | 10.08 | 33.87 | 0 | match | sg13g2_dfrbpq_1 | 48.99 | 0.69 | 30.78 (sg13g2_fill_1) |
| tspc15_x1 | 14 | 6.72 | 22.58 | 0 | match | sg13g2_dfrbpq_1 | 48.99 | 0.46 | 17.70 (sg13g2_fill_1) |
| lrff_x1 | 17 | 8.16 | 27.42 | 0 | match | sg13g2_dfrbpq_1 | 48.99 | 0.56 | 21.40 (sg13g2_fill_1) |
| tgffr_x1 | 23 | 11.04 | 37.09 | 0 | match | sg13g2_dfrbpq_1 | 48.99 | 0.76 | 33.98 (sg13g2_fill_1) |
| tap | 3 | 1.44 | 4.84 | 0 (alone 0) | match | - | - | - | 1.77 (sg13g2_fill_1) |
| fill1 | 1 | 0.48 | 1.61 | 0 (alone 0) | match | sg13g2_fill_1 | 1.81 | 0.89 | 1.09 (sg13g2_fill_1) |
| fill2 | 2 | 0.96 | 3.23 | 0 (alone 0) | match | sg13g2_fill_2 | 3.63 | 0.89 | 1.36 (sg13g2_fill_1) |

Abutment array: 3 rows (middle row flipped), lengths 784.8, 596.2, 596.2 um, every cell beside every other, taps at most 39.84 um apart (LU.a/LU.b): DRC errors 0.


Grading one submission (each lab's reference solution, graded alone by `python -m lessonfab.grade`, on 8 cores; goals: lab 1 under 2 min, lab 3 under 4 min):

| lab | cell | verdict | seconds |
|---|---|---|---|
| lab1 | inv_x1 | passed | 34.0 |
| lab2 | tgff_x1 | passed | 82.3 |
| lab3 | tspc15_x1 | passed | 82.9 |

Timing after extraction (C-only), input slew 0.174 ns (20-80 %), load 0.0234 pF; ours from build/lib, the kit's from its sg13g2_stdcell Liberty of the same corner.

| cell | corner | rise ns | kit rise ns | fall ns | kit fall ns |
|---|---|---|---|---|---|
| inv_x1 | typ | 0.1569 | 0.1610 | 0.1436 | 0.1519 |
| inv_x2 | typ | 0.1105 | 0.0994 | 0.1037 | 0.0959 |
| buf_x2 | typ | 0.1713 | 0.1533 | 0.1800 | 0.1528 |
| inv_x1 | slow | 0.2119 | 0.2154 | 0.1959 | 0.2049 |
| inv_x2 | slow | 0.1487 | 0.1354 | 0.1400 | 0.1308 |
| buf_x2 | slow | 0.2419 | 0.2158 | 0.2525 | 0.2151 |