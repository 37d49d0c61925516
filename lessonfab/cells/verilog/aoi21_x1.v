// aoi21_x1: Y = !((A1 & A2) | B1)
`timescale 1ns/1ps
module aoi21_x1 (input A1, input A2, input B1, output Y);
  assign Y = ~((A1 & A2) | B1);
endmodule
