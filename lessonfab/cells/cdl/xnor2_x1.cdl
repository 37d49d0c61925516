* xnor2_x1: Y = !(A ^ B) = !((A | B) & n), n = !(A & B): a NAND2 into an OAI21.
* NMOS 770 nm: the full band, so VSS contacts sit beside the rail and wires pass over them.
.SUBCKT xnor2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 r1 A VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN1 n B r1 VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MP0 n A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 n B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 q A VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN3 q B VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN4 Y n q VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MP2 m B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y A m VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y n VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
