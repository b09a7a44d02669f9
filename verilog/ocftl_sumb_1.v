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
    (CLK => SUM_N) = (0.4058, 0.0945);
    (A => SUM_N) = (0.3145, 0.1254);
    (B => SUM_N) = (0.3010, 0.1279);
    (C => SUM_N) = (0.2944, 0.1247);
    (K_N => SUM_N) = (0.2912, 0.1013);
    $setup(negedge A, posedge CLKB, 0.5260);
    $setup(negedge B, posedge CLKB, 0.5131);
    $setup(negedge C, posedge CLKB, 0.5044);
    $setup(negedge K_N, posedge CLKB, 0.4915);
  endspecify
endmodule
`endcelldefine
