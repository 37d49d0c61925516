* nor2_x1: Y = !(A | B). NMOS in parallel sharing Y, PMOS in series (A at Y).
.SUBCKT nor2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
