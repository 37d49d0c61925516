// cfglat_x1: static configuration latch, transparent while WE = 1 (Q = D), holding while WE = 0.
// QN = !Q. No reset: the state before the first write is unknown (x).
`timescale 1ns/1ps
module cfglat_x1 (input D, input WE, output reg Q, output QN);
  always @(D or WE) if (WE) Q = D;
  assign QN = ~Q;
endmodule
