OCFTL chain20 bench
* ---------------------------------------------------------------------------
* chain20.sp  20-stage ocftl_inv_1 chain on the window driver
* ---------------------------------------------------------------------------

.include benches/window_driver.sp

* ===========================================================================
* Supplies, clock and input
* ===========================================================================
VPWR    VPWR    0  {vdd}
VCHAIN  VCHAIN  0  {vdd}
VGND    VGND    0  0

* Every reset after the first lasts 0.35 ns, the minimum CLK high time
* rounded up, so the second evaluate checks the window after a short reset.
VCLK    CLK     0  PULSE({vdd} 0 1n 50p 50p 4.95n 5.35n)
VIN     N0      0  PWL(0 0 6.075n 0 6.125n {vdd})

Xdriver CLK CLKB VGND VPWR ocftl_window_driver

* ===========================================================================
* Chain
* ===========================================================================
X1   N0   CLK CLKB VGND VGND VCHAIN VCHAIN N1   ocftl_inv_1
X2   N1   CLK CLKB VGND VGND VCHAIN VCHAIN N2   ocftl_inv_1
X3   N2   CLK CLKB VGND VGND VCHAIN VCHAIN N3   ocftl_inv_1
X4   N3   CLK CLKB VGND VGND VCHAIN VCHAIN N4   ocftl_inv_1
X5   N4   CLK CLKB VGND VGND VCHAIN VCHAIN N5   ocftl_inv_1
X6   N5   CLK CLKB VGND VGND VCHAIN VCHAIN N6   ocftl_inv_1
X7   N6   CLK CLKB VGND VGND VCHAIN VCHAIN N7   ocftl_inv_1
X8   N7   CLK CLKB VGND VGND VCHAIN VCHAIN N8   ocftl_inv_1
X9   N8   CLK CLKB VGND VGND VCHAIN VCHAIN N9   ocftl_inv_1
X10  N9   CLK CLKB VGND VGND VCHAIN VCHAIN N10  ocftl_inv_1
X11  N10  CLK CLKB VGND VGND VCHAIN VCHAIN N11  ocftl_inv_1
X12  N11  CLK CLKB VGND VGND VCHAIN VCHAIN N12  ocftl_inv_1
X13  N12  CLK CLKB VGND VGND VCHAIN VCHAIN N13  ocftl_inv_1
X14  N13  CLK CLKB VGND VGND VCHAIN VCHAIN N14  ocftl_inv_1
X15  N14  CLK CLKB VGND VGND VCHAIN VCHAIN N15  ocftl_inv_1
X16  N15  CLK CLKB VGND VGND VCHAIN VCHAIN N16  ocftl_inv_1
X17  N16  CLK CLKB VGND VGND VCHAIN VCHAIN N17  ocftl_inv_1
X18  N17  CLK CLKB VGND VGND VCHAIN VCHAIN N18  ocftl_inv_1
X19  N18  CLK CLKB VGND VGND VCHAIN VCHAIN N19  ocftl_inv_1
X20  N19  CLK CLKB VGND VGND VCHAIN VCHAIN N20  ocftl_inv_1

* ===========================================================================
* Transient
* ===========================================================================
.tran 2p 11.6n

* ===========================================================================
* Waveforms for the post-processing
* ===========================================================================
* quit ends the batch run here. Without it ngspice -b runs the transient a
* second time after the control block.
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chain20.dat v(CLK) v(N0) v(N1) v(N2) v(N3) v(N4) v(N5) v(N6) v(N7) v(N8) v(N9) v(N10) v(N11) v(N12) v(N13) v(N14) v(N15) v(N16) v(N17) v(N18) v(N19) v(N20)
quit
.endc

.end
