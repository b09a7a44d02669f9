OCFTL window bench
* ---------------------------------------------------------------------------
* window.sp  window margin and clock overlap of the window driver
* ---------------------------------------------------------------------------

.include benches/window_driver.sp

* ===========================================================================
* Supplies and clock
* ===========================================================================
VPWR   VPWR   0  {vdd}
VLOAD  VLOAD  0  {vdd}
VDUT   VDUT   0  {vdd}
VGND   VGND   0  0

* CLK has a 50% duty cycle. CLK_SHORT starts the same way but every reset
* after the first lasts 0.35 ns, the minimum CLK high time.
VCLK        CLK        0  PULSE({vdd} 0 1n 50p 50p 2.95n 6n)
VCLK_SHORT  CLK_SHORT  0  PULSE({vdd} 0 1n 50p 50p 2.95n 3.35n)

* ===========================================================================
* Window drivers and their CLKB loads
* ===========================================================================
Xdriver        CLK        CLKB        VGND VPWR ocftl_window_driver
Xdriver_short  CLK_SHORT  CLKB_SHORT  VGND VPWR ocftl_window_driver

* The CLKB net of chain20, every other stage in contention
Xload        CLK        CLKB        VGND VLOAD clkb_load
Xload_short  CLK_SHORT  CLKB_SHORT  VGND VLOAD clkb_load

* ===========================================================================
* C-Q rise at max_capacitance
* ===========================================================================
* CLKB is tied low so that the hold phase never cuts the rise short. The
* load is ocftl_inv_1's max_capacitance in the Liberty of the corner, picked
* by the supply: 33.5 fF at tt_025C_1v80, 38.5 fF at ss_100C_1v60.
.param cmax = {vdd > 1.7 ? 33.5e-15 : 38.5e-15}
Xcq    VGND CLK VGND VGND VGND VDUT VDUT Ycq ocftl_inv_1
Ccq    Ycq  0   {cmax}

* ===========================================================================
* Transient
* ===========================================================================
.tran 2p 7.5n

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
wrdata window.dat v(CLK) v(CLKB) v(YCQ) v(CLK_SHORT) v(CLKB_SHORT)
quit
.endc

.end
