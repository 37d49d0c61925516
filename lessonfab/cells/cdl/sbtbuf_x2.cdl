* sbtbuf_x2: configured tri-state switch-box driver: Z = A while EN = 1, released
* (high impedance) while EN = 0. EN is a configuration bit; its complement enb is made
* here so the cell's enable and disable arcs are its own.
* Hand-written schematic: enb = !EN; pu = NAND(A, EN) drives the output PMOS, pd =
* NOR(A, enb) the output NMOS (one unstacked finger each). EN = 1: pu = pd = !A, Z = A;
* EN = 0: pu = 1, pd = 0, both output devices off.
.SUBCKT sbtbuf_x2 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
* enable inverter
MNE enb EN VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MPE enb EN VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* pu = NAND(A, EN): NMOS pu-[A]-x-[EN]-VSS, PMOS in parallel
MNU1 pu A x VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MNU2 x EN VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MPU1 pu A VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPU2 pu EN VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* pd = NOR(A, enb): NMOS in parallel, PMOS VDD-[A]-y-[enb]-pd
MND1 pd A VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MND2 pd enb VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MPD1 y A VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MPD2 pd enb y VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* output finger
MNZ Z pd VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MPZ Z pu VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS
