# buf_x2

X = A. Kind: logic; lab 1; kit peer: sg13g2_buf_2.

Size: 6 sites, 2.88 x 3.36 um = 9.68 um^2. Schematic: `lessonfab/cells/cdl/buf_x2.cdl`; model: `lessonfab/cells/verilog/buf_x2.v`.

![buf_x2 layout](../../build/datasheet/buf_x2.png)

(Layout picture: `make datasheet` draws it into build/datasheet/.)

| pin | direction | capacitance fF (typ) | function |
|---|---|---|---|
| A | input | 2.97 |  |
| X | output | - | A |

Values at input slew 0.174 ns (20-80 %) and load 0.0234 pF (constraints at 0.174 ns on both pins), read from lib/ by table interpolation:

| quantity | typ | slow | fast |
|---|---|---|---|
| leakage (mean of states) pW | 152.2 | 802.6 | 265.4 |
| A -> X combinational cell_rise ns | 0.1713 | 0.2419 | 0.1246 |
| A -> X combinational rise_transition ns | 0.06287 | 0.09535 | 0.04347 |
| A -> X combinational cell_fall ns | 0.18 | 0.2525 | 0.1286 |
| A -> X combinational fall_transition ns | 0.05635 | 0.08751 | 0.04008 |
