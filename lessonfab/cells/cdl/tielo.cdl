* tielo: L_LO = 0. MP0 is diode-connected and holds g one threshold below VDD,
* so MN0 is on; no gate connects to a rail.
.SUBCKT tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO g VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 g g VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
.ENDS
