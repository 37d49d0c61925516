// inv_x2: Y = !A
`timescale 1ns/1ps
module inv_x2 (input A, output Y);
  assign Y = ~A;
endmodule
