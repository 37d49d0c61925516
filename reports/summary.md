# Library summary

Row height 3.36 um, site 0.48 um; kit sg13g2_stdcell rows are 3.78 um. DRC: the kit's run_drc.py, full deck without density, each cell between two taps (tap and fill also alone). LVS: the kit's run_lvs.py against the hand-written CDL, in the same tap | cell | tap context (the taps tie the bulk nets).

| cell | sites | width um | area um^2 | DRC errors | LVS | kit peer | kit area um^2 | area ratio |
|---|---|---|---|---|---|---|---|---|
| inv_x1 | 3 | 1.44 | 4.84 | 0 | match | sg13g2_inv_1 | 5.44 | 0.89 |
| inv_x2 | 4 | 1.92 | 6.45 | 0 | match | sg13g2_inv_2 | 7.26 | 0.89 |
| buf_x2 | 6 | 2.88 | 9.68 | 0 | match | sg13g2_buf_2 | 9.07 | 1.07 |
| tiehi | 3 | 1.44 | 4.84 | 0 | match | sg13g2_tiehi | 7.26 | 0.67 |
| tielo | 3 | 1.44 | 4.84 | 0 | match | sg13g2_tielo | 7.26 | 0.67 |
| tap | 3 | 1.44 | 4.84 | 0 (alone 0) | match | - | - | - |
| fill1 | 1 | 0.48 | 1.61 | 0 (alone 0) | match | sg13g2_fill_1 | 1.81 | 0.89 |
| fill2 | 2 | 0.96 | 3.23 | 0 (alone 0) | match | sg13g2_fill_2 | 3.63 | 0.89 |

Abutment array: 3 rows (middle row flipped), lengths 100.3, 100.3, 100.3 um, every cell beside every other, taps at most 39.84 um apart (LU.a/LU.b): DRC errors 0.
