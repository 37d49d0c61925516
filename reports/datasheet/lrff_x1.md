# lrff_x1

Q = D at the rising edge of CLK. Kind: seq; lab 3; kit peer: sg13g2_dfrbpq_1.

Size: 17 sites, 8.16 x 3.36 um = 27.42 um^2. Schematic: `lessonfab/cells/cdl/lrff_x1.cdl`; model: `lessonfab/cells/verilog/lrff_x1.v`.

![lrff_x1 layout](../../build/datasheet/lrff_x1.png)

(Layout picture: `make datasheet` draws it into build/datasheet/.)

| pin | direction | capacitance fF (typ) | function |
|---|---|---|---|
| CLK | input | 3.48 |  |
| D | input | 2.61 |  |
| Q | output | - | IQ |

Values at input slew 0.174 ns (20-80 %) and load 0.0234 pF (constraints at 0.174 ns on both pins), read from lib/ by table interpolation:

| quantity | typ | slow | fast |
|---|---|---|---|
| leakage (mean of states) pW | 3.015e+06 | 1.634e+06 | 5.967e+06 |
| D setup_rising to CLK rise_constraint ns | 0.3806 | 0.5301 | 0.4132 |
| D setup_rising to CLK fall_constraint ns | 0.1807 | 0.2458 | 0.1284 |
| D hold_rising to CLK rise_constraint ns | 0.1415 | 0.2143 | 0.1623 |
| D hold_rising to CLK fall_constraint ns | 0.2126 | 0.3199 | 0.1637 |
| CLK -> Q rising_edge cell_rise ns | 0.4412 | 0.6504 | 0.3596 |
| CLK -> Q rising_edge rise_transition ns | 0.2407 | 0.3719 | 0.1628 |
| CLK -> Q rising_edge cell_fall ns | 0.5834 | 0.8787 | 0.3959 |
| CLK -> Q rising_edge fall_transition ns | 0.1654 | 0.267 | 0.1125 |
