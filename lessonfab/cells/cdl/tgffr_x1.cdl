* tgffr_x1: positive-edge static master-slave flip-flop with asynchronous active-low
* reset: Q = D sampled at CLK rise; Q = 0 while RESET_B = 0, whatever CLK and D do.
* Hand-written schematic, tgff_x1's circuit with four reset devices:
* - the master inverter becomes a NAND (mb = !(m & RESET_B)): in reset mb = 1, which
*   reaches s through TG2 while CLK = 1;
* - the slave feedback's pull-down gets RESET_B in series, and a PMOS on RESET_B pulls s
*   to VDD: in reset s = 1 while the slave holds (CLK = 0).
* So s = 1, Q = !s = 0 in both clock phases, and no node fights another (mb = s = 1).
* Local clock inverters give clkb = !CLK and clkp = CLK. Q is buffered by its own
* inverter; the slave loop closes through its own inverter sb = !s, not through Q.
.SUBCKT tgffr_x1 CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* local clock
MNC1 clkb CLK VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPC1 clkb CLK VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNC2 clkp clkb VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPC2 clkp clkb VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* master: TG1 (D -> m while CLK = 0), NAND m, RESET_B -> mb, clocked feedback mb -> m while CLK = 1
MNT1 m clkb D VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPT1 m clkp D VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNN1 x m VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNN2 mb RESET_B x VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPN1 mb m VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPN2 mb RESET_B VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNF1A nf1 mb VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNF1B m clkp nf1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPF1A pf1 mb VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPF1B m clkb pf1 VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* slave: TG2 (mb -> s while CLK = 1), inverter s -> sb, clocked feedback sb -> s while
* CLK = 0 with RESET_B in its pull-down, and the reset pull-up of s
MNT2 s clkp mb VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPT2 s clkb mb VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNI2 sb s VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPI2 sb s VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNF2A y RESET_B VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNF2B nf2 sb y VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNF2C s clkb nf2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPF2A pf2 sb VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPF2B s clkp pf2 VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPR s RESET_B VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* output buffer: Q = !s
MNQ Q s VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPQ Q s VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
