* tests/cases/static: tgff_x1 damaged: the master's clocked feedback (MNF1A-B, MPF1A-B) is gone,
* so its node m floats while CLK = 1 and drifts until the inverter m -> mb conducts.
* A damaged copy for the static-current bench, never a library cell.
* tgff_x1: positive-edge static master-slave flip-flop, Q = D sampled at CLK rise.
* Hand-written schematic. Local clock inverters give clkb = !CLK and clkp = CLK.
* Data path: transmission gates (TG1 master, open while CLK = 0; TG2 slave, open while
* CLK = 1). Storage: each latch closes its loop with a clocked inverter (C2MOS), active
* when its transmission gate is off. Q is buffered by its own inverter; no QN.
.SUBCKT tgff_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* local clock
MNC1 clkb CLK VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPC1 clkb CLK VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNC2 clkp clkb VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPC2 clkp clkb VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* master: TG1 (D -> m while CLK = 0), inverter m -> mb, clocked feedback mb -> m while CLK = 1
MNT1 m clkb D VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPT1 m clkp D VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNI1 mb m VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPI1 mb m VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* slave: TG2 (mb -> s while CLK = 1), inverter s -> sb, clocked feedback sb -> s while CLK = 0
MNT2 s clkp mb VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPT2 s clkb mb VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNI2 sb s VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPI2 sb s VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNF2A nf2 sb VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNF2B s clkb nf2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPF2A pf2 sb VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MPF2B s clkp pf2 VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* output buffer: Q = !s = D
MNQ Q s VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPQ Q s VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
