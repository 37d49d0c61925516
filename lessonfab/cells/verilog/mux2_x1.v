// mux2_x1: X = S ? A1 : A0
`timescale 1ns/1ps
module mux2_x1 (input A0, input A1, input S, output X);
  assign X = S ? A1 : A0;
endmodule
