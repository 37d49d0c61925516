// inv_x4: Y = !A
`timescale 1ns/1ps
module inv_x4 (input A, output Y);
  assign Y = ~A;
endmodule
