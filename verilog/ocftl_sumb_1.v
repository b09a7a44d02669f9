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
    (CLK => SUM_N) = (0.4062, 0.0945);
    (A => SUM_N) = (0.3150, 0.1253);
    (B => SUM_N) = (0.3015, 0.1279);
    (C => SUM_N) = (0.2949, 0.1246);
    (K_N => SUM_N) = (0.2918, 0.1012);
    $setup(negedge A, posedge CLKB, 0.5268);
    $setup(negedge B, posedge CLKB, 0.5128);
    $setup(negedge C, posedge CLKB, 0.5068);
    $setup(negedge K_N, posedge CLKB, 0.4888);
  endspecify
endmodule
`endcelldefine
