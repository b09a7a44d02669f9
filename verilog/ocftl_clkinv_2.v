// ---------------------------------------------------------------------------
// ocftl_clkinv_2.v  behavioural model of ocftl_clkinv_2
// ---------------------------------------------------------------------------
// Written by python/ocftl/verilog.py from the Liberty; do not edit.
`timescale 1ns / 1ps
`celldefine
module ocftl_clkinv_2 (A, Y);
  input  A;
  output Y;

  // static
  assign Y = ~A;

  specify
    (A => Y) = (0.1726, 0.0954);
  endspecify
endmodule
`endcelldefine
