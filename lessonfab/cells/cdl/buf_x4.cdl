* buf_x4: X = A. A two-finger input inverter drives a four-finger output inverter.
.SUBCKT buf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
