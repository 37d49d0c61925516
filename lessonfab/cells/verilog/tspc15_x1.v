// tspc15_x1: positive-edge D flip-flop, Q = D at the rising edge of CLK. No reset, no QN.
`timescale 1ns/1ps
module tspc15_x1 (input CLK, input D, output reg Q);
  always @(posedge CLK) Q <= D;
endmodule
