// Behavioural wrappers of the tile's configuration and routing cells (RTL simulation).
`timescale 1ns/1ps
module lf_cfglat (input D, input WE, output reg Q, output QN);
  always @* if (WE) Q = D;
  assign QN = ~Q;
endmodule
module lf_cfgmux4 (input A0, A1, A2, A3, S0, S0N, S1, S1N, output X);
  assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule
module lf_cfgmux2 (input A0, A1, S, SN, output X);
  assign X = S ? A1 : A0;
endmodule
module lf_sbtbuf (input A, EN, output Z);
  assign Z = EN ? A : 1'bz;
endmodule
