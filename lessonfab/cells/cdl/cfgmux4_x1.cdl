* cfgmux4_x1: configured 4:1 multiplexer, two encoded bits:
* X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0).
* Hand-written schematic. S0/S0N and S1/S1N are two configuration bits in both
* polarities (two configuration latches' Q and QN): S0N must be !S0 and S1N !S1.
* A two-level transmission-gate tree (S0 within each pair, S1 between the pairs) to m,
* then the same restoring stage as cfgmux2_x1 (xb = !m, X = !xb).
.SUBCKT cfgmux4_x1 A0 A1 A2 A3 S0 S0N S1 S1N X VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S0N:I S1:I S1N:I X:O VDD:B VSS:B
* first level, pair A0/A1 -> n01: A0 while S0 = 0, A1 while S0 = 1
MN0 n01 S0N A0 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP0 n01 S0 A0 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN1 n01 S0 A1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP1 n01 S0N A1 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* first level, pair A2/A3 -> n23
MN2 n23 S0N A2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP2 n23 S0 A2 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN3 n23 S0 A3 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP3 n23 S0N A3 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* second level -> m: n01 while S1 = 0, n23 while S1 = 1
MN4 m S1N n01 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP4 m S1 n01 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN5 m S1 n23 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP5 m S1N n23 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* restoring output
MN6 xb m VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP6 xb m VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN7 X xb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 X xb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
