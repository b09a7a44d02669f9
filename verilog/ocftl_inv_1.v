// ---------------------------------------------------------------------------
// ocftl_inv_1.v  behavioural model of ocftl_inv_1
// ---------------------------------------------------------------------------
// Written by python/ocftl/verilog.py from the Liberty; do not edit.
`timescale 1ns / 1ps
`celldefine
module ocftl_inv_1 (A, CLK, CLKB, Y);
  input  A;
  input  CLK;
  input  CLKB;
  output Y;

  // CLK high is reset (Y = 0); CLK low evaluates
  assign Y = CLK ? 1'b0 : ~A;

  specify
    (CLK => Y) = (0.3096, 0.1147);
    (A => Y) = (0.2206, 0.0948);
    $setup(negedge A, posedge CLKB, 0.7279);
  endspecify
endmodule
`endcelldefine
