// tile: one logic tile of a small FPGA fabric (lab 6). A LUT4 whose 16 configuration
// bits sit in configuration latches, a routing multiplexer in front of each LUT input
// (one of four tile inputs, two configuration bits each), an optional output flip-flop,
// and a switch-box driver that puts the result on a shared wire when configured to.
// Every configuration bit is shifted in through a chain of flip-flops (cfg_clk, cfg_in,
// cfg_out) and then written into its latch by one pulse on cfg_we.
//
// Configuration bit order (bit 0 is shifted in last): 0..15 the LUT's truth table
// (bit k = output for inputs k), 16..23 the input muxes (2 bits per LUT input), 24 the
// output flip-flop select, 25 the switch-box enable.
// The cells a library supplies are wrapped (lf_cfglat, lf_cfgmux4, lf_cfgmux2,
// lf_sbtbuf): behavioural for RTL, the kit's cells for flow A, ours for flow B.
`timescale 1ns/1ps
module tile #(parameter NCFG = 26) (
  input  wire       clk,       // user clock (output flip-flop)
  input  wire [7:0] in,        // routing wires into the tile
  output wire       out,       // the LUT's (or flip-flop's) output
  output wire       sb_out,    // switch-box wire: driven only when configured (else released)
  input  wire       cfg_clk, cfg_in, cfg_we,
  output wire       cfg_out
);
  // configuration shift chain
  reg [NCFG-1:0] chain;
  always @(posedge cfg_clk) chain <= {chain[NCFG-2:0], cfg_in};
  assign cfg_out = chain[NCFG-1];

  // one configuration latch per bit, both polarities
  wire [NCFG-1:0] c, cn;
  genvar k;
  generate for (k = 0; k < NCFG; k = k + 1) begin : bit_
    lf_cfglat lat (.D(chain[k]), .WE(cfg_we), .Q(c[k]), .QN(cn[k]));
  end endgenerate

  // input routing: LUT input j takes one of in[j], in[j+4], in[(j+1)%4], in[(j+1)%4+4]
  wire [3:0] a;
  generate for (k = 0; k < 4; k = k + 1) begin : imux
    lf_cfgmux4 m (.A0(in[k]), .A1(in[k + 4]), .A2(in[(k + 1) % 4]), .A3(in[(k + 1) % 4 + 4]),
                  .S0(c[16 + 2 * k]), .S0N(cn[16 + 2 * k]), .S1(c[17 + 2 * k]), .S1N(cn[17 + 2 * k]), .X(a[k]));
  end endgenerate

  // the LUT: its truth table is the first 16 configuration bits
  wire lut = c[a];

  // optional output flip-flop
  reg q;
  always @(posedge clk) q <= lut;
  lf_cfgmux2 omux (.A0(lut), .A1(q), .S(c[24]), .SN(cn[24]), .X(out));

  // switch-box driver
  lf_sbtbuf sb (.A(out), .EN(c[25]), .Z(sb_out));
endmodule
