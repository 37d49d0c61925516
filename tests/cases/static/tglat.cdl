* tests/cases/static: a static transmission-gate latch, transparent while WE = 1 (Q = D,
* QN = !D), closed by a clocked feedback while WE = 0. Written for the test of the
* static-current bench's latch entry point (char/static.py latch()); not a library cell.
.SUBCKT tglat WE D Q QN VDD VSS
MN1 web WE VSS VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MP1 web WE VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN2 m WE D VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP2 m web D VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN3 QN m VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP3 QN m VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP4 f1 QN VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MP5 m WE f1 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MN4 m web f2 VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MN5 f2 QN VSS VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MN6 Q QN VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP6 Q QN VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
.ENDS
