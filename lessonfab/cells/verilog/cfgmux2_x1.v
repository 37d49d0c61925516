// cfgmux2_x1: X = S ? A1 : A0. S and SN are one configuration bit (Q and QN): a pair that
// is not complementary turns both or neither transmission gate on, so X is unknown.
`timescale 1ns/1ps
module cfgmux2_x1 (input A0, input A1, input S, input SN, output X);
  assign X = (S === ~SN) ? (S ? A1 : A0) : 1'bx;
endmodule
