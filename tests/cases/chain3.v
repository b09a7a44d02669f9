// ---------------------------------------------------------------------------
// chain3.v  three ocftl_inv_1 stages in a chain
// ---------------------------------------------------------------------------
module chain3 (IN, CLK, CLKB, OUT);
  input  IN;
  input  CLK;
  input  CLKB;
  output OUT;

  wire y1;
  wire y2;

  ocftl_inv_1 stage1 (.A(IN), .CLK(CLK), .CLKB(CLKB), .Y(y1));
  ocftl_inv_1 stage2 (.A(y1), .CLK(CLK), .CLKB(CLKB), .Y(y2));
  ocftl_inv_1 stage3 (.A(y2), .CLK(CLK), .CLKB(CLKB), .Y(OUT));
endmodule
