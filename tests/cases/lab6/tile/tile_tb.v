// Testbench of the lab 6 tile: for several seeded configurations (truth table, input
// muxes, output flip-flop, switch-box enable) shift the bits in, pulse cfg_we, then
// drive random inputs and check out and sb_out against the configuration's function.
// The same bench runs the RTL and every gate-level netlist. Prints PASS or FAILED.
// Timing as the SDC states it (lessonfab/flow/lab6.py sdc()): the inputs change
// IO_FRACTION x PERIOD after the rising clk edge and the outputs are checked
// IO_FRACTION x PERIOD before the next one (input and output delay); the flows pass
// PERIOD and IO_FRACTION with -P.
`timescale 1ns/1ps
module tile_tb;
  parameter PERIOD = 10.0;
  parameter IO_FRACTION = 0.2;
  parameter NCFG = 26;
  parameter CONFIGS = 6;
  parameter VECTORS = 24;
  parameter SEED = 11;
  reg clk = 0, cfg_clk = 0, cfg_in = 0, cfg_we = 0;
  reg [7:0] in = 0;
  wire out, sb_out, cfg_out;
  tile dut (.clk(clk), .in(in), .out(out), .sb_out(sb_out), .cfg_clk(cfg_clk), .cfg_in(cfg_in),
            .cfg_we(cfg_we), .cfg_out(cfg_out));
`ifdef VCD
  initial begin $dumpfile(`VCD); $dumpvars(0, dut); end
`endif

  reg [NCFG-1:0] cfg;
  integer seed = SEED, n, v, k, errors = 0, j;
  reg [3:0] a;
  reg want, prev;


  function sel(input [7:0] w, input integer j, input [1:0] s);
    case (s)
      2'd0: sel = w[j];
      2'd1: sel = w[j + 4];
      2'd2: sel = w[(j + 1) % 4];
      default: sel = w[(j + 1) % 4 + 4];
    endcase
  endfunction

  task check(input integer cn, input integer cv, input wanted);
    if (out !== wanted || (cfg[25] ? sb_out !== wanted : sb_out !== 1'bz)) begin
      errors = errors + 1;
      if (errors < 8)
        $display("config %0d (%h) vector %0d in %b: out %b sb_out %b, expected %b%s", cn, cfg, cv, in, out, sb_out,
                 wanted, cfg[25] ? "" : " (switch box released)");
    end
  endtask

  task load(input [NCFG-1:0] bits);
    integer i;
    begin
      for (i = NCFG - 1; i >= 0; i = i - 1) begin   // bit NCFG-1 first: it travels furthest
        cfg_in = bits[i];
        #(PERIOD / 2) cfg_clk = 1;
        #(PERIOD / 2) cfg_clk = 0;
      end
      #(PERIOD / 2) cfg_we = 1;
      #(PERIOD) cfg_we = 0;
      #(PERIOD / 2);
    end
  endtask

  initial begin
    for (n = 0; n < CONFIGS; n = n + 1) begin
      cfg = {$random(seed), $random(seed)};
      if (n == 0) cfg[25:24] = 2'b10;          // combinational, driving the switch box
      if (n == 1) cfg[25:24] = 2'b11;          // registered, driving the switch box
      if (n == 2) cfg[25:24] = 2'b00;          // combinational, switch box released
      load(cfg);
      for (j = 0; j < 4; j = j + 1) a[j] = sel(in, j, cfg[17 + 2 * j -: 2]);
      prev = cfg[a];                             // the first edge takes the present inputs' value
      // one clk cycle per vector and one more with the inputs held (the last vector's
      // registered value): edge at 0, inputs at IO*P, outputs checked at (1 - IO)*P,
      // when combinational shows this vector's value and registered the last edge's
      for (v = 0; v <= VECTORS; v = v + 1) begin
        clk = 1;
        #(IO_FRACTION * PERIOD);
        if (v < VECTORS) in = $random(seed);
        for (j = 0; j < 4; j = j + 1) a[j] = sel(in, j, cfg[17 + 2 * j -: 2]);
        want = cfg[a];
        #(PERIOD / 2 - IO_FRACTION * PERIOD) clk = 0;
        #(PERIOD / 2 - IO_FRACTION * PERIOD);
        check(n, v, cfg[24] ? prev : want);
        #(IO_FRACTION * PERIOD);
        prev = want;                             // the next edge takes it
      end
      // the chain shifts the configuration out again unchanged
      for (k = NCFG - 1; k >= 0; k = k - 1) begin
        if (cfg_out !== cfg[k]) begin
          errors = errors + 1;
          if (errors < 8) $display("config %0d: cfg_out bit %0d is %b, expected %b", n, k, cfg_out, cfg[k]);
        end
        cfg_in = 0;
        #(PERIOD / 2) cfg_clk = 1;
        #(PERIOD / 2) cfg_clk = 0;
      end
    end
    if (errors == 0) $display("PASS %0d configurations x %0d vectors", CONFIGS, VECTORS);
    else $display("FAILED %0d errors", errors);
    $finish;
  end
endmodule
