// A wrong model of tgffr_x1 for tests/test_dfr.py: it ignores RESET_B. The function
// check after extraction must tell it from the cell (the check exercises the reset).
`timescale 1ns/1ps
module tgffr_x1 (input CLK, input D, input RESET_B, output reg Q);
  always @(posedge CLK) Q <= D;
endmodule
