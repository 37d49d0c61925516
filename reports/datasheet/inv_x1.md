# inv_x1

Y = !A. Kind: logic; lab 1; kit peer: sg13g2_inv_1.

Size: 3 sites, 1.44 x 3.36 um = 4.84 um^2. Schematic: `lessonfab/cells/cdl/inv_x1.cdl`; model: `lessonfab/cells/verilog/inv_x1.v`.

![inv_x1 layout](../../build/datasheet/inv_x1.png)

(Layout picture: `make datasheet` draws it into build/datasheet/.)

| pin | direction | capacitance fF (typ) | function |
|---|---|---|---|
| A | input | 4.18 |  |
| Y | output | - | !A |

Values at input slew 0.174 ns (20-80 %) and load 0.0234 pF (constraints at 0.174 ns on both pins), read from lib/ by table interpolation:

| quantity | typ | slow | fast |
|---|---|---|---|
| leakage (mean of states) pW | 47.38 | 301.9 | 52.3 |
| A -> Y combinational cell_rise ns | 0.1568 | 0.2119 | 0.1142 |
| A -> Y combinational rise_transition ns | 0.1283 | 0.1775 | 0.09602 |
| A -> Y combinational cell_fall ns | 0.1436 | 0.1959 | 0.109 |
| A -> Y combinational fall_transition ns | 0.1034 | 0.1473 | 0.08208 |
