# Library summary

Row height 3.36 um, site 0.48 um; kit sg13g2_stdcell rows are 3.78 um. DRC: the kit's run_drc.py, full deck without density, each cell between two taps (tap and fill also alone). LVS: the kit's run_lvs.py against the hand-written CDL, in the same tap | cell | tap context (the taps tie the bulk nets). Uniqueness: KLayout XOR of Activ, GatPoly and Metal1 against every sg13g2_stdcell cell, at every whole-site shift (lessonfab/verify/uniqueness.py); 0 would mean a copy.

| cell | sites | width um | area um^2 | DRC errors | LVS | kit peer | kit area um^2 | area ratio | least XOR vs any kit cell um^2 |
|---|---|---|---|---|---|---|---|---|---|
| inv_x1 | 3 | 1.44 | 4.84 | 0 | match | sg13g2_inv_1 | 5.44 | 0.89 | 4.49 (sg13g2_fill_1) |
| inv_x2 | 4 | 1.92 | 6.45 | 0 | match | sg13g2_inv_2 | 7.26 | 0.89 | 6.79 (sg13g2_antennanp) |
| buf_x2 | 6 | 2.88 | 9.68 | 0 | match | sg13g2_buf_2 | 9.07 | 1.07 | 9.47 (sg13g2_o21ai_1) |
| tiehi | 3 | 1.44 | 4.84 | 0 | match | sg13g2_tiehi | 7.26 | 0.67 | 4.30 (sg13g2_fill_1) |
| tielo | 3 | 1.44 | 4.84 | 0 | match | sg13g2_tielo | 7.26 | 0.67 | 3.90 (sg13g2_fill_1) |
| tgff_x1 | 21 | 10.08 | 33.87 | 0 | match | sg13g2_dfrbpq_1 | 48.99 | 0.69 | 30.85 (sg13g2_fill_1) |
| tspc15_x1 | 18 | 8.64 | 29.03 | 0 | match | sg13g2_dfrbpq_1 | 48.99 | 0.59 | 24.26 (sg13g2_fill_1) |
| lrff_x1 | 20 | 9.60 | 32.26 | 0 | match | sg13g2_dfrbpq_1 | 48.99 | 0.66 | 26.96 (sg13g2_fill_1) |
| cfgmux2_x1 | 10 | 4.80 | 16.13 | 0 | match | sg13g2_mux2_1 | 18.14 | 0.89 | 12.29 (sg13g2_inv_1) |
| cfgmux4_x1 | 19 | 9.12 | 30.64 | 0 | match | sg13g2_mux4_1 | 38.10 | 0.80 | 26.38 (sg13g2_fill_1) |
| sbtbuf_x2 | 11 | 5.28 | 17.74 | 0 | match | sg13g2_ebufn_2 | 18.14 | 0.98 | 17.63 (sg13g2_nand2_1) |
| cfglat_x1 | 9 | 4.32 | 14.52 | 0 | match | sg13g2_dlhq_1 | 30.84 | 0.47 | 13.90 (sg13g2_fill_1) |
| tgffr_x1 | 23 | 11.04 | 37.09 | 0 | match | sg13g2_dfrbpq_1 | 48.99 | 0.76 | 34.13 (sg13g2_fill_1) |
| nand2_x1 | 4 | 1.92 | 6.45 | 0 | match | sg13g2_nand2_1 | 7.26 | 0.89 | 6.36 (sg13g2_fill_1) |
| nor2_x1 | 4 | 1.92 | 6.45 | 0 | match | sg13g2_nor2_1 | 7.26 | 0.89 | 6.35 (sg13g2_fill_1) |
| aoi21_x1 | 5 | 2.40 | 8.06 | 0 | match | sg13g2_a21oi_1 | 9.07 | 0.89 | 8.88 (sg13g2_nand2b_1) |
| oai21_x1 | 5 | 2.40 | 8.06 | 0 | match | sg13g2_o21ai_1 | 9.07 | 0.89 | 7.41 (sg13g2_o21ai_1) |
| nand2_x2 | 6 | 2.88 | 9.68 | 0 | match | sg13g2_nand2_2 | 10.89 | 0.89 | 9.31 (sg13g2_nand4_1) |
| nor2_x2 | 6 | 2.88 | 9.68 | 0 | match | sg13g2_nor2_2 | 10.89 | 0.89 | 8.89 (sg13g2_nand4_1) |
| xor2_x1 | 9 | 4.32 | 14.52 | 0 | match | sg13g2_xor2_1 | 14.52 | 1.00 | 14.90 (sg13g2_buf_1) |
| xnor2_x1 | 9 | 4.32 | 14.52 | 0 | match | sg13g2_xnor2_1 | 14.52 | 1.00 | 15.11 (sg13g2_buf_1) |
| mux2_x1 | 10 | 4.80 | 16.13 | 0 | match | sg13g2_mux2_1 | 18.14 | 0.89 | 15.78 (sg13g2_nand2b_2) |
| inv_x4 | 6 | 2.88 | 9.68 | 0 | match | sg13g2_inv_4 | 10.89 | 0.89 | 9.34 (sg13g2_o21ai_1) |
| buf_x4 | 8 | 3.84 | 12.90 | 0 | match | sg13g2_buf_4 | 14.52 | 0.89 | 12.29 (sg13g2_nor2b_2) |
| buf_x8 | 14 | 6.72 | 22.58 | 0 | match | sg13g2_buf_8 | 23.59 | 0.96 | 22.50 (sg13g2_and3_2) |
| tap | 3 | 1.44 | 4.84 | 0 (alone 0) | match | - | - | - | 1.77 (sg13g2_fill_1) |
| antenna | 2 | 0.96 | 3.23 | 0 | match | sg13g2_antennanp | 5.44 | 0.59 | 2.03 (sg13g2_fill_1) |
| fill1 | 1 | 0.48 | 1.61 | 0 (alone 0) | match | sg13g2_fill_1 | 1.81 | 0.89 | 1.09 (sg13g2_fill_1) |
| fill2 | 2 | 0.96 | 3.23 | 0 (alone 0) | match | sg13g2_fill_2 | 3.63 | 0.89 | 1.36 (sg13g2_fill_1) |

Abutment array: 3 rows (middle row flipped), lengths 4538.9, 3526.1, 3527.5 um, every cell beside every other, taps at most 39.84 um apart (LU.a/LU.b): DRC errors 0.


Grading one submission (each lab's reference solution, graded alone by `python -m lessonfab.grade`, sandboxed, on 6 cores; goals (issue 18): lab1 under 60 s, lab2 under 120 s, lab3 under 120 s):

| lab | cell | verdict | seconds | goal |
|---|---|---|---|---|
| lab1 | inv_x1 | passed | 15.1 | 60 |
| lab2 | tgff_x1 | passed | 42.2 | 120 |
| lab3 | tspc15_x1 | passed | 73.0 | 120 |
| lab4 | cfglat_x1 | passed | 29.1 | - |
| lab5 | cfgmux2_x1 | passed | 18.1 | - |
| lab7 | tspc15_x1 | passed | 48.1 | - |

Logic cells beside their kit peers. Delay: the worst arc (every input, both senses of a non-unate one, cell_rise and cell_fall) at input slew 0.174 ns (20-80 %), load 0.0234 pF: ours from our Liberty (C-only extraction); the kit peer measured on our bench (its GDS, the same extraction and arcs) and from its sg13g2_stdcell Liberty of the same corner. Targets (issue 14): geomean area <= 0.75x; delay at typ <= 1.1x the kit cell on our bench.

| cell | kit peer | area ratio | typ ns | kit typ ns (bench) | ratio | kit typ ns (Liberty) | ratio | slow ns | kit slow ns (bench) | kit slow ns (Liberty) | worst arc (typ) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_x1 | sg13g2_inv_1 | 0.89 | 0.1570 | 0.1568 | 1.00 | 0.1610 | 0.98 | 0.2121 | 0.2119 | 0.2154 | A cell_rise |
| inv_x2 | sg13g2_inv_2 | 0.89 | 0.1108 | 0.1110 | 1.00 | 0.0994 | 1.11 | 0.1491 | 0.1493 | 0.1354 | A cell_rise |
| buf_x2 | sg13g2_buf_2 | 1.07 | 0.1806 | 0.1678 | 1.08 | 0.1533 | 1.18 | 0.2535 | 0.2369 | 0.2158 | A cell_fall |
| cfgmux2_x1 | sg13g2_mux2_1 | 0.89 | 0.2380 | 0.2946 | 0.81 | 0.2592 | 0.92 | 0.3465 | 0.4467 | 0.3907 | A0 cell_rise |
| cfgmux4_x1 | sg13g2_mux4_1 | 0.80 | 0.3216 | 0.3954 | 0.81 | 0.3404 | 0.94 | 0.4787 | 0.6084 | 0.5170 | A0 cell_rise |
| sbtbuf_x2 | sg13g2_ebufn_2 | 0.98 | 0.2121 | 0.2003 | 1.06 | 0.1788 | 1.19 | 0.3244 | 0.2902 | 0.2597 | EN cell_fall |
| nand2_x1 | sg13g2_nand2_1 | 0.89 | 0.1935 | 0.1950 | 0.99 | 0.2012 | 0.96 | 0.2768 | 0.2793 | 0.2834 | A cell_fall |
| nor2_x1 | sg13g2_nor2_1 | 0.89 | 0.2349 | 0.2364 | 0.99 | 0.2364 | 0.99 | 0.3330 | 0.3352 | 0.3340 | A cell_rise |
| aoi21_x1 | sg13g2_a21oi_1 | 0.89 | 0.2466 | 0.2444 | 1.01 | 0.2475 | 1.00 | 0.3604 | 0.3564 | 0.3579 | A2 cell_rise |
| oai21_x1 | sg13g2_o21ai_1 | 0.89 | 0.2513 | 0.2892 | 0.87 | 0.2868 | 0.88 | 0.3572 | 0.4102 | 0.4063 | A1 cell_rise |
| nand2_x2 | sg13g2_nand2_2 | 0.89 | 0.1436 | 0.1398 | 1.03 | 0.1348 | 1.07 | 0.2018 | 0.2002 | 0.1944 | A cell_fall |
| nor2_x2 | sg13g2_nor2_2 | 0.89 | 0.1603 | 0.1595 | 1.00 | 0.1616 | 0.99 | 0.2269 | 0.2259 | 0.2282 | B cell_rise |
| xor2_x1 | sg13g2_xor2_1 | 1.00 | 0.2841 | 0.2747 | 1.03 | 0.2661 | 1.07 | 0.4270 | 0.4088 | 0.3951 | A cell_rise |
| xnor2_x1 | sg13g2_xnor2_1 | 1.00 | 0.2542 | 0.2517 | 1.01 | 0.2505 | 1.01 | 0.3643 | 0.3578 | 0.3569 | A cell_rise |
| mux2_x1 | sg13g2_mux2_1 | 0.89 | 0.2553 | 0.2946 | 0.87 | 0.2592 | 0.99 | 0.3868 | 0.4467 | 0.3907 | S cell_fall |
| inv_x4 | sg13g2_inv_4 | 0.89 | 0.0813 | 0.0827 | 0.98 | 0.0676 | 1.20 | 0.1109 | 0.1127 | 0.0940 | A cell_rise |
| buf_x4 | sg13g2_buf_4 | 0.89 | 0.1335 | 0.1690 | 0.79 | 0.1612 | 0.83 | 0.1856 | 0.2348 | 0.2217 | A cell_fall |
| buf_x8 | sg13g2_buf_8 | 0.96 | 0.1389 | 0.1419 | 0.98 | 0.1332 | 1.04 | 0.1909 | 0.1952 | 0.1820 | A cell_fall |
| geomean (18 cells) | | 0.913 | | | 0.96 | | 1.01 | | | | |

## Verification cost

Main job on 6 cores: 21.4 min wall, 108.9 CPU-min for 29 cells (225 CPU s per cell). Budget for everything CI does: 120 CPU s per cell (2 cores x 30 min for 30 cells), 58 CPU-min for 29 cells. Wall seconds are summed over jobs that ran side by side.

| stage | jobs | wall s (sum over jobs) | CPU s |
|---|---|---|---|
| characterisation slow | 26 | 787 | 784 |
| characterisation typ | 26 | 693 | 691 |
| characterisation fast | 26 | 643 | 640 |
| setup/hold typ | 16 | 484 | 482 |
| setup/hold fast | 16 | 476 | 472 |
| setup/hold slow | 16 | 461 | 458 |
| static | 16 | 412 | 410 |
| clock limits (max CLK slew, min pulse width) slow | 4 | 303 | 302 |
| lab 3 benches (fmax, retention) | 12 | 272 | 271 |
| clock limits (max CLK slew, min pulse width) typ | 4 | 264 | 263 |
| function after extraction | 87 | 260 | 259 |
| clock limits (max CLK slew, min pulse width) fast | 4 | 238 | 238 |
| chain | 10 | 202 | 191 |
| latchcons | 9 | 181 | 179 |
| clear_constraint | 6 | 129 | 129 |
| kit XOR (uniqueness) | 1 | 114 | 114 |
| LVS (kit deck) | 29 | 119 | 112 |
| DRC (kit deck) | 1 | 81 | 89 |
| flip-flop bench (ours) | 8 | 43 | 42 |
| latchbench | 6 | 40 | 39 |
| extraction (Magic) | 29 | 23 | 18 |
| kitbench | 14 | 0 | 0 |
| kit comparison benches | 4 | 0 | 0 |
| layout generation (main process) | - | 8 | 8 |
| views, view checks, reports | - | 2 | 2 |
| grading the labs' reference solutions | - | 232 | 338 |

CPU seconds per cell (every job of the cell; `library` is the kit XOR, kit cells are the comparison benches):

| cell | CPU s |
|---|---|
| tgffr_x1 | 1233 |
| tgff_x1 | 939 |
| lrff_x1 | 931 |
| tspc15_x1 | 704 |
| cfglat_x1 | 368 |
| cfgmux4_x1 | 276 |
| library | 203 |
| xor2_x1 | 163 |
| sbtbuf_x2 | 156 |
| mux2_x1 | 146 |
| xnor2_x1 | 139 |
| tspc | 100 |
| tgff | 91 |
| aoi21_x1 | 76 |
| oai21_x1 | 73 |
| sg13g2_dfrbp_1 | 71 |
| sg13g2_dfrbpq_1 | 68 |
| cfgmux2_x1 | 63 |
| buf_x8 | 56 |
| nor2_x2 | 56 |
| nand2_x2 | 49 |
| nor2_x1 | 42 |
| buf_x4 | 35 |
| nand2_x1 | 33 |
| inv_x4 | 27 |
| buf_x2 | 23 |
| inv_x2 | 18 |
| inv_x1 | 15 |
| tiehi | 6 |
| tielo | 6 |
| antenna | 6 |
| fill2 | 5 |
| tap | 5 |
| fill1 | 5 |
| sg13g2_a21oi_1 | 0 |
| sg13g2_dlhq_1 | 0 |
| sg13g2_dllrq_1 | 0 |
| sg13g2_ebufn_2 | 0 |
| sg13g2_mux2_1 | 0 |
| sg13g2_mux4_1 | 0 |
| sg13g2_nand2_1 | 0 |
| sg13g2_nor2_1 | 0 |
| sg13g2_xor2_1 | 0 |