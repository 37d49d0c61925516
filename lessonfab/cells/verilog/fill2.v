// fill2: no logic (rails and wells only)
`timescale 1ns/1ps
module fill2 ();
endmodule
