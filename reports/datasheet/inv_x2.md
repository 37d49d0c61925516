# inv_x2

Y = !A. Kind: logic; lab 1; kit peer: sg13g2_inv_2.

Size: 4 sites, 1.92 x 3.36 um = 6.45 um^2. Schematic: `lessonfab/cells/cdl/inv_x2.cdl`; model: `lessonfab/cells/verilog/inv_x2.v`.

![inv_x2 layout](../../build/datasheet/inv_x2.png)

(Layout picture: `make datasheet` draws it into build/datasheet/.)

| pin | direction | capacitance fF (typ) | function |
|---|---|---|---|
| A | input | 8.09 |  |
| Y | output | - | !A |

Values at input slew 0.174 ns (20-80 %) and load 0.0234 pF (constraints at 0.174 ns on both pins), read from lib/ by table interpolation:

| quantity | typ | slow | fast |
|---|---|---|---|
| leakage (mean of states) pW | 94.75 | 603.6 | 104.6 |
| A -> Y combinational cell_rise ns | 0.1105 | 0.1487 | 0.07928 |
| A -> Y combinational rise_transition ns | 0.0848 | 0.1106 | 0.06633 |
| A -> Y combinational cell_fall ns | 0.1037 | 0.14 | 0.07773 |
| A -> Y combinational fall_transition ns | 0.07055 | 0.09434 | 0.05788 |
