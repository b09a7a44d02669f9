// ---------------------------------------------------------------------------
// ocftl_sumb_1.v  behavioural model of ocftl_sumb_1
// ---------------------------------------------------------------------------
// Written by python/ocftl/verilog.py from the Liberty; do not edit.
`timescale 1ns / 1ps
`celldefine
module ocftl_sumb_1 (A, B, C, K_N, CLK, CLKB, SUM_N);
  input  A;
  input  B;
  input  C;
  input  K_N;
  input  CLK;
  input  CLKB;
  output SUM_N;

  // CLK high is reset (SUM_N = 0); CLK low evaluates
  assign SUM_N = CLK ? 1'b0 : ~((A | B | C) & K_N | A & B & C);

  specify
    (CLK => SUM_N) = (0.4694, 0.1034);
    (A => SUM_N) = (0.3703, 0.1380);
    (B => SUM_N) = (0.3497, 0.1414);
    (C => SUM_N) = (0.3447, 0.1383);
    (K_N => SUM_N) = (0.3639, 0.1104);
    $setup(negedge A, posedge CLKB, 0.7909);
    $setup(negedge B, posedge CLKB, 0.8029);
    $setup(negedge C, posedge CLKB, 0.8009);
    $setup(negedge K_N, posedge CLKB, 0.8069);
  endspecify
endmodule
`endcelldefine
