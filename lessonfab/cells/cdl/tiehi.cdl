* tiehi: L_HI = 1. MN0 is diode-connected and holds g one threshold above VSS,
* so MP0 is on; no gate connects to a rail.
.SUBCKT tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 g g VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP0 L_HI g VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
