# fill1

filler (no devices). Kind: fill; lab 1; kit peer: sg13g2_fill_1.

Size: 1 sites, 0.48 x 3.36 um = 1.61 um^2. Schematic: `lessonfab/cells/cdl/fill1.cdl`; model: `lessonfab/cells/verilog/fill1.v`.

![fill1 layout](../../build/datasheet/fill1.png)

(Layout picture: `make datasheet` draws it into build/datasheet/.)

Values at input slew 0.174 ns (20-80 %) and load 0.0234 pF (constraints at 0.174 ns on both pins), read from lib/ by table interpolation:

| quantity | typ | slow | fast |
|---|---|---|---|
| leakage (mean of states) pW | 0 | 0 | 0 |
