* lrff_x1: 19-transistor single-phase clocked static flip-flop, Q = D sampled at CLK rise.
* Our own design in the family of Lin et al., IEEE TVLSI 25(11), 2017 (whose netlist we do
* not have): one clock, no local clock inverter, three gates on CLK (P1, N4, N5), every node
* driven in every state (issue 12), a buffered Q. labs/lab3/README.md.
* The master is tspc15_x1's (P1 two PMOS fingers, summed 2.4 um); the slave is a static
* latch S/QB (cross-coupled inverters, each pull-up two minimum PMOS in series so the
* writes through N4 and N5-N6 overpower it) in place of tspc15_x1's floating Y and QB.
.SUBCKT lrff_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* master latch A/X: P1 writes D into A while CLK = 0 and isolates A while CLK = 1
MP1 A CLK D VDD sg13_lv_pmos m=1 w=2.4u l=130.00n ng=1
MP2 X A VDD VDD sg13_lv_pmos m=1 w=1.2u l=130.00n ng=1
MN1 X A VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
* keepers of A from X: N3 completes a 0, a stack of four minimum PMOS keeps a 1
MN3 A X VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP3 A X k1 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP4 k1 X k2 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP5 k2 X k3 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP6 k3 X VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
* slave writes while CLK = 1: N4 passes X into QB (a 0 overpowers QB's pull-up), N5 over
* N6 pulls S low when X = 1 (overpowering S's pull-up)
MN4 QB CLK X VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN5 S CLK m VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN6 m X VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
* slave latch: QB = !S (P7-P8, N7) and S = !QB (P9-P10, N8)
MP7 QB S k7 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP8 k7 S VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MN7 QB S VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP9 S QB k9 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP10 k9 QB VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MN8 S QB VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
* output Q = !QB
MP11 Q QB VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN9 Q QB VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
.ENDS
