// xnor2_x1: Y = !(A ^ B)
`timescale 1ns/1ps
module xnor2_x1 (input A, input B, output Y);
  assign Y = ~(A ^ B);
endmodule
