// buf_x2: X = A
`timescale 1ns/1ps
module buf_x2 (input A, output X);
  assign X = A;
endmodule
