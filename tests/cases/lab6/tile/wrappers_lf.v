// Flow B: the tile's configuration and routing cells from our library.
`timescale 1ns/1ps
module lf_cfglat (input D, input WE, output Q, output QN);
  cfglat_x1 lat (.D(D), .WE(WE), .Q(Q), .QN(QN));
endmodule
module lf_cfgmux4 (input A0, A1, A2, A3, S0, S0N, S1, S1N, output X);
  cfgmux4_x1 m (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .S0(S0), .S0N(S0N), .S1(S1), .S1N(S1N), .X(X));
endmodule
module lf_cfgmux2 (input A0, A1, S, SN, output X);
  cfgmux2_x1 m (.A0(A0), .A1(A1), .S(S), .SN(SN), .X(X));
endmodule
module lf_sbtbuf (input A, EN, output Z);
  sbtbuf_x2 b (.A(A), .EN(EN), .Z(Z));
endmodule
