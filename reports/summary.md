# Library summary

Row height 3.36 um, site 0.48 um; kit sg13g2_stdcell rows are 3.78 um. DRC: the kit's run_drc.py, full deck without density, each cell between two taps (tap and fill also alone). LVS: the kit's run_lvs.py against the hand-written CDL, in the same tap | cell | tap context (the taps tie the bulk nets). Uniqueness: KLayout XOR of Activ, GatPoly and Metal1 against every sg13g2_stdcell cell, at every whole-site shift (lessonfab/verify/uniqueness.py); 0 would mean a copy.

| cell | sites | width um | area um^2 | DRC errors | LVS | kit peer | kit area um^2 | area ratio | least XOR vs any kit cell um^2 |
|---|---|---|---|---|---|---|---|---|---|
| mux2_x1 | 10 | 4.80 | 16.13 | 0 | match | sg13g2_mux2_1 | 18.14 | 0.89 | 15.64 (sg13g2_nand2b_2) |
| buf_x8 | 14 | 6.72 | 22.58 | 0 | match | sg13g2_buf_8 | 23.59 | 0.96 | 22.54 (sg13g2_and3_2) |

Abutment array: 3 rows (middle row flipped), lengths 1974.2, 1867.2, 1865.8 um, every cell beside every other, taps at most 39.84 um apart (LU.a/LU.b): DRC errors 0.


Grading one submission (each lab's reference solution, graded alone by `python -m lessonfab.grade`, on 8 cores; goals: lab 1 under 2 min, lab 3 under 4 min):

| lab | cell | verdict | seconds |
|---|---|---|---|
| lab1 | inv_x1 | passed | 114.2 |
| lab2 | tgff_x1 | passed | 130.2 |
| lab3 | tspc15_x1 | passed | 153.1 |

Logic cells beside their kit peers. Delay: the worst arc (every input, both senses of a non-unate one, cell_rise and cell_fall) at input slew 0.174 ns (20-80 %), load 0.0234 pF: ours from our Liberty (C-only extraction); the kit peer measured on our bench (its GDS, the same extraction and arcs) and from its sg13g2_stdcell Liberty of the same corner. Targets (issue 14): geomean area <= 0.75x; delay at typ <= 1.1x the kit cell on our bench.

| cell | kit peer | area ratio | typ ns | kit typ ns (bench) | ratio | kit typ ns (Liberty) | ratio | slow ns | kit slow ns (bench) | kit slow ns (Liberty) | worst arc (typ) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_x1 | sg13g2_inv_1 | 0.89 | 0.1569 | 0.1569 | 1.00 | 0.1610 | 0.97 | 0.2119 | 0.2119 | 0.2154 | A cell_rise |
| inv_x2 | sg13g2_inv_2 | 0.89 | 0.1105 | 0.1110 | 1.00 | 0.0994 | 1.11 | 0.1487 | 0.1494 | 0.1354 | A cell_rise |
| buf_x2 | sg13g2_buf_2 | 1.07 | 0.1800 | 0.1678 | 1.07 | 0.1533 | 1.17 | 0.2525 | 0.2369 | 0.2158 | A cell_fall |
| nand2_x1 | sg13g2_nand2_1 | 0.89 | 0.1934 | 0.1951 | 0.99 | 0.2012 | 0.96 | 0.2765 | 0.2793 | 0.2834 | A cell_fall |
| nor2_x1 | sg13g2_nor2_1 | 0.89 | 0.2348 | 0.2364 | 0.99 | 0.2364 | 0.99 | 0.3336 | 0.3352 | 0.3340 | A cell_rise |
| aoi21_x1 | sg13g2_a21oi_1 | 0.89 | 0.2472 | 0.2454 | 1.01 | 0.2475 | 1.00 | 0.3618 | 0.3585 | 0.3579 | A2 cell_rise |
| oai21_x1 | sg13g2_o21ai_1 | 0.89 | 0.2513 | 0.2892 | 0.87 | 0.2868 | 0.88 | 0.3583 | 0.4116 | 0.4063 | A1 cell_rise |
| nand2_x2 | sg13g2_nand2_2 | 0.89 | 0.1432 | 0.1398 | 1.02 | 0.1348 | 1.06 | 0.2015 | 0.2002 | 0.1944 | A cell_fall |
| nor2_x2 | sg13g2_nor2_2 | 0.89 | 0.1601 | 0.1596 | 1.00 | 0.1616 | 0.99 | 0.2276 | 0.2274 | 0.2282 | B cell_rise |
| xor2_x1 | sg13g2_xor2_1 | 1.00 | 0.2839 | 0.2747 | 1.03 | 0.2661 | 1.07 | 0.4268 | 0.4089 | 0.3951 | A cell_rise |
| xnor2_x1 | sg13g2_xnor2_1 | 1.00 | 0.2542 | 0.2517 | 1.01 | 0.2505 | 1.01 | 0.3655 | 0.3579 | 0.3569 | A cell_rise |
| mux2_x1 | sg13g2_mux2_1 | 0.89 | 0.2545 | 0.2946 | 0.86 | 0.2592 | 0.98 | 0.3856 | 0.4467 | 0.3907 | S cell_fall |
| inv_x4 | sg13g2_inv_4 | 0.89 | 0.0813 | 0.0827 | 0.98 | 0.0676 | 1.20 | 0.1109 | 0.1128 | 0.0940 | A cell_rise |
| buf_x4 | sg13g2_buf_4 | 0.89 | 0.1335 | 0.1690 | 0.79 | 0.1612 | 0.83 | 0.1855 | 0.2349 | 0.2217 | A cell_fall |
| buf_x8 | sg13g2_buf_8 | 0.96 | 0.1389 | 0.1419 | 0.98 | 0.1332 | 1.04 | 0.1908 | 0.1952 | 0.1820 | A cell_fall |
| geomean (15 cells) | | 0.919 | | | 0.97 | | 1.01 | | | | |