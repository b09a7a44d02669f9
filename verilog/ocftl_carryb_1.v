// ---------------------------------------------------------------------------
// ocftl_carryb_1.v  behavioural model of ocftl_carryb_1
// ---------------------------------------------------------------------------
// Written by python/ocftl/verilog.py from the Liberty; do not edit.
`timescale 1ns / 1ps
`celldefine
module ocftl_carryb_1 (A, B, C, CLK, CLKB, COUT_N);
  input  A;
  input  B;
  input  C;
  input  CLK;
  input  CLKB;
  output COUT_N;

  // CLK high is reset (COUT_N = 0); CLK low evaluates
  assign COUT_N = CLK ? 1'b0 : ~(A & B | C & (A | B));

  specify
    (CLK => COUT_N) = (0.3263, 0.1076);
    (A => COUT_N) = (0.2292, 0.1190);
    (B => COUT_N) = (0.2172, 0.1193);
    (C => COUT_N) = (0.1932, 0.1183);
    $setup(negedge A, posedge CLKB, 0.4773);
    $setup(negedge B, posedge CLKB, 0.4713);
    $setup(negedge C, posedge CLKB, 0.4213);
  endspecify
endmodule
`endcelldefine
