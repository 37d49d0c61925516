// fill1: no logic (rails and wells only)
`timescale 1ns/1ps
module fill1 ();
endmodule
