* cfglat_x1: static configuration latch with write enable, Q = D while WE = 1, held while WE = 0.
* Hand-written schematic. The storage node m is written through a transmission gate
* (NMOS on WE, PMOS on wen = !WE) against a weak keeper m = !QN: two devices in series on
* each side, so it is half as strong as the gate that writes it, and always on (no
* clocked feedback: nothing is left dynamic while WE = 0). QN = !m drives the keeper and
* the output inverter Q = !QN = m; both polarities are outputs.
.SUBCKT cfglat_x1 D WE Q QN VDD VSS
*.PININFO D:I WE:I Q:O QN:O VDD:B VSS:B
* transmission gate D -> m while WE = 1
MNT m WE D VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MPT m wen D VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* weak keeper m = !QN: N1-N2 and P1-P2 in series
MNK1 m QN nk VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MNK2 nk QN VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MPK1 m QN pk VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPK2 pk QN VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* QN = !m
MNI QN m VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MPI QN m VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* wen = !WE for the transmission gate's PMOS
MNE wen WE VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MPE wen WE VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* Q = !QN
MNQ Q QN VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MPQ Q QN VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
.ENDS
