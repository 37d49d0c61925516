// sbtbuf_x2: configured tri-state driver, Z = A while EN = 1, high impedance while EN = 0.
`timescale 1ns/1ps
module sbtbuf_x2 (input A, input EN, output Z);
  assign Z = EN ? A : 1'bz;
endmodule
