// ---------------------------------------------------------------------------
// ocftl_fa_2.v  behavioural model of ocftl_fa_2
// ---------------------------------------------------------------------------
// Written by python/ocftl/verilog.py from the Liberty; do not edit.
`timescale 1ns / 1ps
`celldefine
module ocftl_fa_2 (A, B, CIN, CLK, CLKB, COUT, SUM);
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
    (CLK => COUT) = (0.2727, 0.5193);
    (A => COUT) = (0.3108, 0.4184);
    (B => COUT) = (0.3051, 0.4045);
    (CIN => COUT) = (0.3096, 0.3899);
    (CLK => SUM) = (0.2513, 0.5947);
    (A => SUM) = (0.5759, 0.6006);
    (B => SUM) = (0.5612, 0.5865);
    (CIN => SUM) = (0.5380, 0.5673);
    $setup(posedge A, posedge CLKB, 0.2417);
    $setup(negedge A, posedge CLKB, 0.0377);
    $setup(posedge B, posedge CLKB, 0.2277);
    $setup(negedge B, posedge CLKB, 0.0257);
    $setup(posedge CIN, posedge CLKB, 0.2117);
    $setup(negedge CIN, posedge CLKB, 0.0077);
  endspecify
endmodule
`endcelldefine
