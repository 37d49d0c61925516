# Library summary

Row height 3.36 um, site 0.48 um; kit sg13g2_stdcell rows are 3.78 um. DRC: the kit's run_drc.py, full deck without density, each cell between two taps (tap and fill also alone). LVS: the kit's run_lvs.py against the hand-written CDL, in the same tap | cell | tap context (the taps tie the bulk nets). Uniqueness: KLayout XOR of Activ, GatPoly and Metal1 against every sg13g2_stdcell cell, at every whole-site shift (lessonfab/verify/uniqueness.py); 0 would mean a copy.

| cell | sites | width um | area um^2 | DRC errors | LVS | kit peer | kit area um^2 | area ratio | least XOR vs any kit cell um^2 |
|---|---|---|---|---|---|---|---|---|---|
| cfglat_x1 | 9 | 4.32 | 14.52 | 0 | match | sg13g2_dlhq_1 | 30.84 | 0.47 | 13.86 (sg13g2_fill_1) |

Abutment array: 3 rows (middle row flipped), lengths 583.7, 512.6, 512.6 um, every cell beside every other, taps at most 39.84 um apart (LU.a/LU.b): DRC errors 0.


Timing after extraction (C-only), input slew 0.174 ns (20-80 %), load 0.0234 pF; ours from build/lib, the kit's from its sg13g2_stdcell Liberty of the same corner.

| cell | corner | rise ns | kit rise ns | fall ns | kit fall ns |
|---|---|---|---|---|---|
| inv_x1 | typ | 0.1569 | 0.1610 | 0.1436 | 0.1519 |
| inv_x2 | typ | 0.1105 | 0.0994 | 0.1037 | 0.0959 |
| buf_x2 | typ | 0.1713 | 0.1533 | 0.1800 | 0.1528 |
| inv_x1 | slow | 0.2119 | 0.2154 | 0.1959 | 0.2049 |
| inv_x2 | slow | 0.1487 | 0.1354 | 0.1400 | 0.1308 |
| buf_x2 | slow | 0.2419 | 0.2158 | 0.2525 | 0.2151 |