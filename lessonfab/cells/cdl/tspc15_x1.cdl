* tspc15_x1: 15-transistor true single-phase clocked flip-flop, Q = D sampled at CLK rise.
* Hand-written schematic after the description in ../shared/reference/001_85581764d2ef836f.txt,
* section 3 (device names N1..N8, P1..P9 as there); the connections the description leaves
* open are our choices, each with its reason in labs/lab3/README.md (issue 12).
* Four gates on CLK: P1, N2, N5, N8. 6 NMOS, 9 PMOS.
* Static rule: every node gating an NMOS (A, X, CLK) is driven in every state; the nodes
* that can float (Y, QB, and Q while CLK = 0) gate only PMOS, so no state has a half-on
* stack between the rails.
* P1, N5 and N8 are drawn as two fingers each (the kit's LVS combines parallel fingers
* into one device of their summed width): N5 and N8 660 nm, 2x N2 (330 nm).
.SUBCKT tspc15_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* master latch A/X: P1 writes D into A while CLK = 0 and isolates A while CLK = 1
MP1 A CLK D VDD sg13_lv_pmos m=1 w=2.4u l=130.00n ng=1
* X = !A, static; P2 four times N1 puts X's threshold above the low level P1 leaves on A
MP2 X A VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN1 X A VSS VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
* keepers of A: N7 completes a 0 (P1 passes it only to about |Vtp|); a 1 is kept by a
* stack of five minimum PMOS (a long, weak pull-up), four gated by X and the top one by Y
MN7 A X VSS VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MP3 A X k3 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP4 k3 X k4 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP6 k4 X k6 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP7 k6 X k7 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP5 k7 Y VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
* N2 and N8 pass X into Y and QB while CLK = 1
MN2 Y CLK X VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MN8 QB CLK X VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
* slave: Q pulled up by P9 from QB, pulled down by N5 (CLK) over N6 (X); P8 restores QB from Q
MP9 Q QB VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN5 Q CLK m5 VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN6 m5 X VSS VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MP8 QB Q VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
.ENDS
