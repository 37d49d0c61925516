# tielo

L_LO = 0. Kind: tie; lab 1; kit peer: sg13g2_tielo.

Size: 3 sites, 1.44 x 3.36 um = 4.84 um^2. Schematic: `lessonfab/cells/cdl/tielo.cdl`; model: `lessonfab/cells/verilog/tielo.v`.

![tielo layout](../../build/datasheet/tielo.png)

(Layout picture: `make datasheet` draws it into build/datasheet/.)

| pin | direction | capacitance fF (typ) | function |
|---|---|---|---|
| L_LO | output | - | 0 |

Values at input slew 0.174 ns (20-80 %) and load 0.0234 pF (constraints at 0.174 ns on both pins), read from lib/ by table interpolation:

| quantity | typ | slow | fast |
|---|---|---|---|
| leakage (mean of states) pW | 18.82 | 4.093 | 74.3 |
