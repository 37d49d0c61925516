# tiehi

L_HI = 1. Kind: tie; lab 1; kit peer: sg13g2_tiehi.

Size: 3 sites, 1.44 x 3.36 um = 4.84 um^2. Schematic: `lessonfab/cells/cdl/tiehi.cdl`; model: `lessonfab/cells/verilog/tiehi.v`.

![tiehi layout](../../build/datasheet/tiehi.png)

(Layout picture: `make datasheet` draws it into build/datasheet/.)

| pin | direction | capacitance fF (typ) | function |
|---|---|---|---|
| L_HI | output | - | 1 |

Values at input slew 0.174 ns (20-80 %) and load 0.0234 pF (constraints at 0.174 ns on both pins), read from lib/ by table interpolation:

| quantity | typ | slow | fast |
|---|---|---|---|
| leakage (mean of states) pW | 16.86 | 5.998 | 47.17 |
