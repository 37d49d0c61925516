* sbtbuf_x2: configured tri-state switch-box driver: Z = A while EN = 1, released
* (high impedance) while EN = 0. EN is a configuration bit; its complement enb is made
* here so the cell's enable and disable arcs are its own.
* Hand-written schematic: ab = !A, enb = !EN, then three stacked output fingers, each
* VSS-[ab]-[EN]-Z and VDD-[ab]-[enb]-Z (the enable devices next to Z).
.SUBCKT sbtbuf_x2 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
MNE enb EN VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPE enb EN VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNA ab A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPA ab A VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* finger 1
MN1A n1 ab VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN1B Z EN n1 VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP1A p1 ab VDD VDD sg13_lv_pmos m=1 w=460.00n l=130.00n ng=1
MP1B Z enb p1 VDD sg13_lv_pmos m=1 w=460.00n l=130.00n ng=1
* finger 2
MN2A n2 ab VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN2B Z EN n2 VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP2A p2 ab VDD VDD sg13_lv_pmos m=1 w=460.00n l=130.00n ng=1
MP2B Z enb p2 VDD sg13_lv_pmos m=1 w=460.00n l=130.00n ng=1
* finger 3
MN3A n3 ab VSS VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MN3B Z EN n3 VSS sg13_lv_nmos m=1 w=460.00n l=130.00n ng=1
MP3A p3 ab VDD VDD sg13_lv_pmos m=1 w=460.00n l=130.00n ng=1
MP3B Z enb p3 VDD sg13_lv_pmos m=1 w=460.00n l=130.00n ng=1
.ENDS
