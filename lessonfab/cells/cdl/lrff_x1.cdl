* lrff_x1: 19-transistor single-phase clocked static flip-flop, Q = D sampled at CLK rise.
* Our own design in the family of Lin et al., IEEE TVLSI 25(11), 2017 (whose netlist we do
* not have): one clock, no local clock inverter, three gates on CLK (P1, N3, N5), a full-
* swing input stage, static keepers on X and S, a buffered Q. labs/lab3/README.md.
.SUBCKT lrff_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* P1: clocked header K, shared by stages 1 and 2 (they pull up only while CLK = 0)
MP1 K CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* stage 1: A = !D while CLK = 0; while CLK = 1 A can only fall
MP2 A D K VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN1 A D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* stage 2: X = !A, evaluated while CLK = 1 (foot N3)
MP3 X A K VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN2 X A m2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN3 m2 CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* stage 3: S = !X while CLK = 1 (foot N5)
MP4 S X VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN4 S X m5 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN5 m5 CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* output Q = !S
MP5 Q S VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN6 Q S VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* weak keepers, two minimum devices in series each: S from Q, X from S
MP6 kp1 Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP7 S Q kp1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN7 S Q kn1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8 kn1 Q VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP8 kp2 S VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP9 X S kp2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN9 X S kn2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN10 kn2 S m2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
