// xor2_x1: X = A ^ B
`timescale 1ns/1ps
module xor2_x1 (input A, input B, output X);
  assign X = A ^ B;
endmodule
