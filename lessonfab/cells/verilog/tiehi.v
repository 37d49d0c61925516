// tiehi: constant 1
`timescale 1ns/1ps
module tiehi (output L_HI);
  assign L_HI = 1'b1;
endmodule
