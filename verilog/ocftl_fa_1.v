// ---------------------------------------------------------------------------
// ocftl_fa_1.v  behavioural model of ocftl_fa_1
// ---------------------------------------------------------------------------
// Written by python/ocftl/verilog.py from the Liberty; do not edit.
`timescale 1ns / 1ps
`celldefine
module ocftl_fa_1 (A, B, CIN, CLK, CLKB, COUT, SUM);
  input  A;
  input  B;
  input  CIN;
  input  CLK;
  input  CLKB;
  output COUT;
  output SUM;

  // CLK high is reset (COUT = 1); CLK low evaluates
  assign COUT = CLK ? 1'b1 : A & B | CIN & (A | B);
  // CLK high is reset (SUM = 1); CLK low evaluates
  assign SUM = CLK ? 1'b1 : A ^ B ^ CIN;

  specify
    (CLK => COUT) = (0.2853, 0.4683);
    (A => COUT) = (0.3332, 0.3748);
    (B => COUT) = (0.3277, 0.3634);
    (CIN => COUT) = (0.3322, 0.3367);
    (CLK => SUM) = (0.2699, 0.5442);
    (A => SUM) = (0.5184, 0.5336);
    (B => SUM) = (0.5072, 0.5281);
    (CIN => SUM) = (0.4906, 0.5109);
    $setup(posedge A, posedge CLKB, 0.1613);
    $setup(negedge A, posedge CLKB, -0.0023);
    $setup(posedge B, posedge CLKB, 0.1573);
    $setup(negedge B, posedge CLKB, -0.0123);
    $setup(posedge CIN, posedge CLKB, 0.1473);
    $setup(negedge CIN, posedge CLKB, -0.0263);
  endspecify
endmodule
`endcelldefine
