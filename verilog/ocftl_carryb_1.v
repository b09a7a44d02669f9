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
    (CLK => COUT_N) = (0.3673, 0.1180);
    (A => COUT_N) = (0.2686, 0.1314);
    (B => COUT_N) = (0.2518, 0.1316);
    (C => COUT_N) = (0.2400, 0.1303);
    $setup(negedge A, posedge CLKB, 0.7194);
    $setup(negedge B, posedge CLKB, 0.7154);
    $setup(negedge C, posedge CLKB, 0.6534);
  endspecify
endmodule
`endcelldefine
