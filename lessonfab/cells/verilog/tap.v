// tap: no logic (rails and wells only)
`timescale 1ns/1ps
module tap ();
endmodule
