* nor2_x2: Y = !(A | B), two fingers each: NMOS all in parallel, PMOS A-B stacks from VDD to a shared Y.
.SUBCKT nor2_x2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
