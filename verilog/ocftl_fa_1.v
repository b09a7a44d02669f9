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
    (CLK => COUT) = (0.2898, 0.4915);
    (A => COUT) = (0.3338, 0.3986);
    (B => COUT) = (0.3281, 0.3853);
    (CIN => COUT) = (0.3325, 0.3711);
    (CLK => SUM) = (0.2710, 0.5608);
    (A => SUM) = (0.5354, 0.5597);
    (B => SUM) = (0.5213, 0.5466);
    (CIN => SUM) = (0.5028, 0.5278);
    $setup(posedge A, posedge CLKB, 0.1874);
    $setup(negedge A, posedge CLKB, 0.0156);
    $setup(posedge B, posedge CLKB, 0.1754);
    $setup(negedge B, posedge CLKB, 0.0036);
    $setup(posedge CIN, posedge CLKB, 0.1634);
    $setup(negedge CIN, posedge CLKB, -0.0124);
  endspecify
endmodule
`endcelldefine
