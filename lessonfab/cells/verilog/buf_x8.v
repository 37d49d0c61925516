// buf_x8: X = A
`timescale 1ns/1ps
module buf_x8 (input A, output X);
  assign X = A;
endmodule
