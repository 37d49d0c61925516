// nor2_x2: Y = !(A | B)
`timescale 1ns/1ps
module nor2_x2 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule
