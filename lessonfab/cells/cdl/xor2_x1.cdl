* xor2_x1: X = A ^ B = !((A & B) | n), n = !(A | B): a NOR2 into an AOI21.
* (internal nodes are not named x: SPICE names are case-insensitive, x would be X)
* NMOS 770 nm (the full band), PMOS 980 nm (gate contacts also fit on track 4).
.SUBCKT xor2_x1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 n B VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN1 n A VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MP0 n B r1 VDD sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP1 r1 A VDD VDD sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MN2 X n VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN3 X A m VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN4 m B VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MP2 X n p VDD sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP3 p A VDD VDD sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP4 p B VDD VDD sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
.ENDS
