# tspc15_x1

Q = D at the rising edge of CLK. Kind: seq; lab 3; kit peer: sg13g2_dfrbpq_1.

Size: 14 sites, 6.72 x 3.36 um = 22.58 um^2. Schematic: `lessonfab/cells/cdl/tspc15_x1.cdl`; model: `lessonfab/cells/verilog/tspc15_x1.v`.

![tspc15_x1 layout](../../build/datasheet/tspc15_x1.png)

(Layout picture: `make datasheet` draws it into build/datasheet/.)

| pin | direction | capacitance fF (typ) | function |
|---|---|---|---|
| CLK | input | 4.96 |  |
| D | input | 3.58 |  |
| Q | output | - | IQ |

Values at input slew 0.174 ns (20-80 %) and load 0.0234 pF (constraints at 0.174 ns on both pins), read from lib/ by table interpolation:

| quantity | typ | slow | fast |
|---|---|---|---|
| leakage (mean of states) pW | 2.098e+05 | 7.52e+04 | 1.353e+06 |
| D setup_rising to CLK rise_constraint ns | 0.188 | 0.2157 | 0.1745 |
| D setup_rising to CLK fall_constraint ns | 1.029 | 1.823 | 0.513 |
| D hold_rising to CLK rise_constraint ns | 0.1473 | 0.1489 | 0.1518 |
| D hold_rising to CLK fall_constraint ns | -0.1158 | -0.104 | -0.1116 |
| CLK -> Q rising_edge cell_rise ns | 0.4168 | 0.6404 | 0.2707 |
| CLK -> Q rising_edge rise_transition ns | 0.3365 | 0.5266 | 0.2144 |
| CLK -> Q rising_edge cell_fall ns | 0.3488 | 0.6099 | 0.241 |
| CLK -> Q rising_edge fall_transition ns | 0.4078 | 0.7932 | 0.2699 |
