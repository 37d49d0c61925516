// tielo: constant 0
`timescale 1ns/1ps
module tielo (output L_LO);
  assign L_LO = 1'b0;
endmodule
