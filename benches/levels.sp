OCFTL levels bench
* ---------------------------------------------------------------------------
* levels.sp  contended low, evaluated high and CLKB high level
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

* A of the contended stage, settled long before CLK falls
VA     A_LOW  0  {vdd}

* ===========================================================================
* Window driver and its CLKB load
* ===========================================================================
Xdriver  CLK CLKB VGND VPWR ocftl_window_driver

* The CLKB net of chain20, every other stage in contention
Xload  CLK CLKB VGND VLOAD clkb_load

* ===========================================================================
* Stages under test, each loaded by one stage
* ===========================================================================
Xlow      A_LOW   CLK CLKB VGND VGND VDUT  VDUT  Y_LOW   ocftl_inv_1
Xlowout   Y_LOW   CLK CLKB VGND VGND VLOAD VLOAD Z_LOW   ocftl_inv_1
Xhigh     VGND    CLK CLKB VGND VGND VDUT  VDUT  Y_HIGH  ocftl_inv_1
Xhighout  Y_HIGH  CLK CLKB VGND VGND VLOAD VLOAD Z_HIGH  ocftl_inv_1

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
wrdata levels.dat v(CLK) v(CLKB) v(A_LOW) v(Y_LOW) v(Y_HIGH)
quit
.endc

.end
