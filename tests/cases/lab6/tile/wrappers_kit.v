// Flow A: the tile's configuration and routing cells from the kit's sg13g2_stdcell, as an
// eFPGA on this kit builds them (FABulous keeps each configuration bit in
// sg13g2_dlhq_1); the multiplexers are left to synthesis.
`timescale 1ns/1ps
module lf_cfglat (input D, input WE, output Q, output QN);
  sg13g2_dlhq_1 lat (.D(D), .GATE(WE), .Q(Q));
  sg13g2_inv_1 inv (.A(Q), .Y(QN));
endmodule
module lf_cfgmux4 (input A0, A1, A2, A3, S0, S0N, S1, S1N, output X);
  assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule
module lf_cfgmux2 (input A0, A1, S, SN, output X);
  assign X = S ? A1 : A0;
endmodule
module lf_sbtbuf (input A, EN, output Z);
  sg13g2_ebufn_2 buf0 (.A(A), .TE_B(~EN), .Z(Z));
endmodule
