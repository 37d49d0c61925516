* mux2_x1: X = S ? A1 : A0. Sb = !S; n6 = !((A0 & Sb) | (A1 & S)) with the true dual as
* pull-up ((A0 || Sb) in series with (A1 || S)); X = !n6.
* NMOS 770 nm (the full band), PMOS 990 nm (the widest under the top poly rail joining S).
.SUBCKT mux2_x1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 Sb S VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MP0 Sb S VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MN1 m1 Sb VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN2 n6 A0 m1 VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN3 n6 A1 m2 VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN4 m2 S VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MP1 q Sb VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP2 q A0 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP3 n6 A1 q VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP4 n6 S q VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MN5 X n6 VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MP5 X n6 VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
.ENDS
