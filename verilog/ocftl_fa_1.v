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
    (CLK => COUT) = (0.3055, 0.4845);
    (A => COUT) = (0.3586, 0.3909);
    (B => COUT) = (0.3530, 0.3795);
    (CIN => COUT) = (0.3572, 0.3523);
    (CLK => SUM) = (0.2902, 0.5608);
    (A => SUM) = (0.5413, 0.5502);
    (B => SUM) = (0.5302, 0.5446);
    (CIN => SUM) = (0.5135, 0.5271);
    $setup(posedge A, posedge CLKB, 0.1629);
    $setup(negedge A, posedge CLKB, -0.0029);
    $setup(posedge B, posedge CLKB, 0.1563);
    $setup(negedge B, posedge CLKB, -0.0118);
    $setup(posedge CIN, posedge CLKB, 0.1474);
    $setup(negedge CIN, posedge CLKB, -0.0272);
  endspecify
endmodule
`endcelldefine
