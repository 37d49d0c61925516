# tgff_x1

Q = D at the rising edge of CLK. Kind: seq; lab 2; kit peer: sg13g2_dfrbpq_1.

Size: 21 sites, 10.08 x 3.36 um = 33.87 um^2. Schematic: `lessonfab/cells/cdl/tgff_x1.cdl`; model: `lessonfab/cells/verilog/tgff_x1.v`.

![tgff_x1 layout](../../build/datasheet/tgff_x1.png)

(Layout picture: `make datasheet` draws it into build/datasheet/.)

| pin | direction | capacitance fF (typ) | function |
|---|---|---|---|
| CLK | input | 2.54 |  |
| D | input | 6.47 |  |
| Q | output | - | IQ |

Values at input slew 0.174 ns (20-80 %) and load 0.0234 pF (constraints at 0.174 ns on both pins), read from lib/ by table interpolation:

| quantity | typ | slow | fast |
|---|---|---|---|
| leakage (mean of states) pW | 343 | 1395 | 531.4 |
| D setup_rising to CLK rise_constraint ns | 0.005751 | -1.126e-05 | 0.00773 |
| D setup_rising to CLK fall_constraint ns | 0.06703 | 0.0883 | 0.05251 |
| D hold_rising to CLK rise_constraint ns | -0.007868 | -0.00478 | -0.006479 |
| D hold_rising to CLK fall_constraint ns | 0.09973 | 0.1445 | 0.06985 |
| CLK -> Q rising_edge cell_rise ns | 0.3633 | 0.5555 | 0.2499 |
| CLK -> Q rising_edge rise_transition ns | 0.1257 | 0.1976 | 0.08347 |
| CLK -> Q rising_edge cell_fall ns | 0.3644 | 0.5506 | 0.2484 |
| CLK -> Q rising_edge fall_transition ns | 0.1232 | 0.198 | 0.08189 |
