// antenna: an antenna diode on A; no logic (A is an input that drives nothing)
`timescale 1ns/1ps
module antenna (input A);
endmodule
