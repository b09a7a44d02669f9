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
    (CLK => SUM_N) = (0.4138, 0.0938);
    (A => SUM_N) = (0.3081, 0.1227);
    (B => SUM_N) = (0.3008, 0.1259);
    (C => SUM_N) = (0.2953, 0.1227);
    (K_N => SUM_N) = (0.3063, 0.1002);
    $setup(negedge A, posedge CLKB, 0.5038);
    $setup(negedge B, posedge CLKB, 0.5058);
    $setup(negedge C, posedge CLKB, 0.5018);
    $setup(negedge K_N, posedge CLKB, 0.5098);
  endspecify
endmodule
`endcelldefine
