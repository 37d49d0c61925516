* tests/cases/static: tspc15_x1 as issue 5 left it (its node A floats while CLK = 1 and a half-on
* stack draws microamps in the clock-high states, issue 12): the static-current bench must catch it.
* tspc15_x1: 15-transistor true single-phase clocked flip-flop, Q = D sampled at CLK rise.
* Hand-written schematic after the description in ../shared/reference/001_85581764d2ef836f.txt,
* section 3 (device names N1..N8, P1..P9 as there); the connections the description leaves
* open are our choices, each with its reason in labs/lab3/README.md.
* Four gates on CLK: P1, N2, N5, N8. 6 NMOS, 9 PMOS.
* Widths follow the layout (cells/tspc.py): every NMOS 460 nm, so the clocked feet hang on
* a poly CLK rail (N5, N8 as wide as N2); the weak PMOS 330 nm, the least whose contact
* sits on the diffusion track; P2/P3 stay 800 nm (at 560 nm X fails at slow).
.SUBCKT tspc15_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* master: P1 passes D to A while CLK = 0 and isolates A while CLK = 1
MP1 A CLK D VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* X = !A: pull-up P2, pull-down N1 in series with the clocked foot N2
MP2 X A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN1 X A m2 VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN2 m2 CLK VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
* slave: Q = !X while CLK = 1 (pull-up P9-P6, pull-down N6 on the clocked foot N5)
MP9 k6 X VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP6 Q X k6 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN6 Q X m5 VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN5 m5 CLK VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
* slave storage: QB = !Q (P8-P5 up, N7 on the clocked foot N8 down); P7-P3-P4 keep Q high
MP8 k5 Q VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP5 QB Q k5 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MN7 QB Q m8 VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN8 m8 CLK VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP7 k4 QB VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP3 k3 QB k4 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP4 Q QB k3 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
.ENDS
