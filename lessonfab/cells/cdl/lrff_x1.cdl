* lrff_x1: 19-transistor single-phase clocked static flip-flop, Q = D sampled at CLK rise.
* Our own design in the family of Lin et al., IEEE TVLSI 25(11), 2017 (whose netlist we do
* not have): one clock, no local clock inverter, three gates on CLK (P1, N3, N5), a full-
* swing input stage, static keepers on X and S, a buffered Q. labs/lab3/README.md.
* Widths follow the layout (cells/tspc.py): the input stage, the header and stage 2 400 nm
* NMOS / 560 nm PMOS; stage 3 and the output 460 / 560 (N5 460 so it hangs on the CLK poly
* rail with N3); every keeper device 330 nm, the least whose contact sits on the diffusion
* track (the X keeper N9-N10 too: 330 nm still holds X at slow and 2 ns).
.SUBCKT lrff_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* P1: clocked header K, shared by stages 1 and 2 (they pull up only while CLK = 0)
MP1 K CLK VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* stage 1: A = !D while CLK = 0; while CLK = 1 A can only fall
MP2 A D K VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN1 A D VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* stage 2: X = !A, evaluated while CLK = 1 (foot N3)
MP3 X A K VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN2 X A m2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN3 m2 CLK VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* stage 3: S = !X while CLK = 1; the clocked N5 sits on S, so m5 is already low while
* CLK = 0 and X = 1 and S falls at once at the edge (with N4 on S, the X keeper N9-N10,
* still on from the old S, won the race against S after extraction at fast)
MP4 S X VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN5 S CLK m5 VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN4 m5 X VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
* output Q = !S
MP5 Q S VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN6 Q S VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
* weak keepers, two minimum devices in series each: S from Q, X from S (X's pull-down
* on the N3 foot, so it never fights P3 while CLK = 0)
MP6 kp1 Q VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP7 S Q kp1 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MN7 S Q kn1 VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MN8 kn1 Q VSS VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MP8 kp2 S VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP9 X S kp2 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MN9 X S kn2 VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MN10 kn2 S m2 VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
.ENDS
