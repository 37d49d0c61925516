* cfgmux2_x1: configured 2:1 multiplexer, X = S ? A1 : A0.
* Hand-written schematic. S and SN are one configuration bit in both polarities (a
* configuration latch's Q and QN, static while the fabric runs): SN must be !S.
* Two transmission gates join A0 or A1 to m; a restoring stage (xb = !m, X = !xb) drives
* the wire, so X has full swing and the TGs see only one inverter's gate.
.SUBCKT cfgmux2_x1 A0 A1 S SN X VDD VSS
*.PININFO A0:I A1:I S:I SN:I X:O VDD:B VSS:B
* TG0: A0 -> m while S = 0
MN0 m SN A0 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP0 m S A0 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* TG1: A1 -> m while S = 1
MN1 m S A1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP1 m SN A1 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* restoring output
MN2 xb m VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP2 xb m VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN3 X xb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 X xb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
