OCFTL contention bench
* ---------------------------------------------------------------------------
* contention.sp  supply current of a contended stage after CLKB rises
* ---------------------------------------------------------------------------

.include benches/window_driver.sp

* ===========================================================================
* Supplies and clock
* ===========================================================================
VPWR   VPWR   0  {vdd}
VDUT   VDUT   0  {vdd}
VLOAD  VLOAD  0  {vdd}
VGND   VGND   0  0

VCLK   CLK    0  PULSE({vdd} 0 1n 50p 50p 2.95n 6n)

* pull-down held on through the evaluate
VA     A      0  {vdd}

* ===========================================================================
* Window driver
* ===========================================================================
* No further CLKB load here. Contended neighbours slow the last part of the
* CLKB edge, and 0.5 ns after CLKB crosses vdd/2 the stage would still be
* returning charge to its supply.
Xdriver  CLK CLKB VGND VPWR ocftl_window_driver

* ===========================================================================
* Stage under test, on its own supply, loaded by one stage
* ===========================================================================
Xdut   A  CLK CLKB VGND VGND VDUT  VDUT  Y  ocftl_inv_1
Xout   Y  CLK CLKB VGND VGND VLOAD VLOAD Z  ocftl_inv_1

* ===========================================================================
* Transient
* ===========================================================================
.tran 2p 4.4n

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
wrdata contention.dat v(CLK) v(CLKB) i(VDUT)
quit
.endc

.end
