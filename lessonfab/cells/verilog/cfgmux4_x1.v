// cfgmux4_x1: X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0). S0/S0N and S1/S1N are two
// configuration bits (Q and QN each): a pair that is not complementary makes X unknown.
`timescale 1ns/1ps
module cfgmux4_x1 (input A0, input A1, input A2, input A3, input S0, input S0N, input S1, input S1N,
                   output X);
  assign X = (S0 === ~S0N && S1 === ~S1N) ? (S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)) : 1'bx;
endmodule
