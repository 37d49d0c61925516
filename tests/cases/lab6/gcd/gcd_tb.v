// Testbench for ORFS's gcd ($FLOW_HOME/designs/src/gcd/gcd.v, read in place): seeded pairs
// (a, b) go in through the req handshake, each result is compared with Euclid's answer.
// Prints PASS or FAILED (the flows read the last such line). Same bench for the RTL and for
// every gate-level netlist (GATE: cells' models with specify delays).
`timescale 1ns/1ps
module gcd_tb;
  parameter PERIOD = 10.0;        // ns; the flows pass the design's clock with -P
  parameter N = 24;               // pairs
  parameter SEED = 7;
  reg clk = 0, reset = 1, req_val = 0, resp_rdy = 1;
  reg [31:0] req_msg = 0;
  wire req_rdy, resp_val;
  wire [15:0] resp_msg;
  gcd dut (.clk(clk), .req_msg(req_msg), .req_rdy(req_rdy), .req_val(req_val), .reset(reset),
           .resp_msg(resp_msg), .resp_rdy(resp_rdy), .resp_val(resp_val));
  always #(PERIOD / 2) clk = ~clk;
`ifdef VCD
  initial begin $dumpfile(`VCD); $dumpvars(0, dut); end
`endif

  function [15:0] euclid(input [15:0] a, input [15:0] b);
    reg [15:0] x, y, t;
    begin
      x = a; y = b;
      while (y != 0) begin t = x % y; x = y; y = t; end
      euclid = x;
    end
  endfunction

  integer k, errors = 0, seed = SEED, cycles;
  reg [15:0] a, b;
  initial begin
    repeat (3) @(posedge clk);
    #(PERIOD / 4) reset = 0;
    for (k = 0; k < N; k = k + 1) begin
      a = $random(seed) % 16'd997 + 1;            // small operands keep the run short
      b = $random(seed) % 16'd997 + 1;
      if (k % 5 == 0) b = a * (k % 7 + 1);        // some multiples, some equal
      @(negedge clk);
      req_msg = {a, b}; req_val = 1;
      cycles = 0;                                 // every wait is bounded: a wrong netlist that
      while (!req_rdy && cycles < 5000) begin     // never gets ready fails, it does not hang
        @(negedge clk); cycles = cycles + 1;
      end
      @(negedge clk); req_val = 0;
      cycles = 0;
      while (!resp_val && cycles < 5000) begin @(negedge clk); cycles = cycles + 1; end
      if (!resp_val || resp_msg !== euclid(a, b)) begin
        errors = errors + 1;
        $display("gcd(%0d, %0d): got %0d (valid %b), expected %0d", a, b, resp_msg, resp_val, euclid(a, b));
      end
      @(negedge clk);
    end
    if (errors == 0) $display("PASS %0d pairs", N);
    else $display("FAILED %0d of %0d pairs", errors, N);
    $finish;
  end
endmodule
