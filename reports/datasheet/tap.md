# tap

well and substrate ties (no logic). Kind: tap; lab 1; kit peer: -.

Size: 3 sites, 1.44 x 3.36 um = 4.84 um^2. Schematic: `lessonfab/cells/cdl/tap.cdl`; model: `lessonfab/cells/verilog/tap.v`.

![tap layout](../../build/datasheet/tap.png)

(Layout picture: `make datasheet` draws it into build/datasheet/.)

Values at input slew 0.174 ns (20-80 %) and load 0.0234 pF (constraints at 0.174 ns on both pins), read from lib/ by table interpolation:

| quantity | typ | slow | fast |
|---|---|---|---|
| leakage (mean of states) pW | 0 | 0 | 0 |
