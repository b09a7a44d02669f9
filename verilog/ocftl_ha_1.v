// ---------------------------------------------------------------------------
// ocftl_ha_1.v  behavioural model of ocftl_ha_1
// ---------------------------------------------------------------------------
// Written by python/ocftl/verilog.py from the Liberty; do not edit.
`timescale 1ns / 1ps
`celldefine
module ocftl_ha_1 (A, B, CLK, CLKB, COUT, SUM);
  input  A;
  input  B;
  input  CLK;
  input  CLKB;
  output COUT;
  output SUM;

  // CLK high is reset (COUT = 1); CLK low evaluates
  assign COUT = CLK ? 1'b1 : A & B;
  // CLK high is reset (SUM = 1); CLK low evaluates
  assign SUM = CLK ? 1'b1 : A ^ B;

  specify
    (CLK => COUT) = (0.2672, 0.4922);
    (A => COUT) = (0.2906, 0.3662);
    (B => COUT) = (0.2902, 0.4108);
    (CLK => SUM) = (0.2429, 0.3771);
    (A => SUM) = (0.4543, 0.3784);
    (B => SUM) = (0.5119, 0.3864);
    $setup(posedge A, posedge CLKB, 0.0722);
    $setup(negedge A, posedge CLKB, -0.0097);
    $setup(posedge B, posedge CLKB, 0.0762);
    $setup(negedge B, posedge CLKB, 0.0263);
  endspecify
endmodule
`endcelldefine
