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
VCLK        CLK        0  PULSE({vdd} 0 1n 50p 50p 4.95n 7n)
VCLK_SHORT  CLK_SHORT  0  PULSE({vdd} 0 1n 50p 50p 4.95n 5.35n)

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
* by the supply: 45.5 fF at tt_025C_1v80, 34 fF at ss_100C_1v60.
.param cmax = {vdd > 1.7 ? 45.5e-15 : 34e-15}
Xcq    VGND CLK VGND VGND VGND VDUT VDUT Ycq ocftl_inv_1
Ccq    Ycq  0   {cmax}

* The adder stages in the data state whose C-Q rise is the slowest of the
* characteriser's at max_capacitance (A = B = 0 and C = 1 for the carry,
* A = B = 1 with C and K_N low for the sum), each at its own
* max_capacitance. ocftl_fa_1, ocftl_fa_2 and ocftl_ha_1 with every input
* low raise both inner nodes, whose loads are inside the cell, and their
* outputs carry max_capacitance of COUT and SUM.
.param cmax_carryb = {vdd > 1.7 ? 42.5e-15 : 31e-15}
.param cmax_sumb = {vdd > 1.7 ? 27e-15 : 18e-15}
.param cmax_fa_cout = {vdd > 1.7 ? 99.5e-15 : 68.5e-15}
.param cmax_fa_sum  = {vdd > 1.7 ? 99.5e-15 : 69.5e-15}
.param cmax_fa2_cout = {vdd > 1.7 ? 200e-15 : 139e-15}
.param cmax_fa2_sum  = {vdd > 1.7 ? 199.5e-15 : 139.5e-15}
.param cmax_ha_cout  = {vdd > 1.7 ? 106.5e-15 : 77e-15}
.param cmax_ha_sum   = {vdd > 1.7 ? 107e-15 : 77e-15}
Xcq_carryb  VGND VGND VDUT CLK VGND VGND VGND VDUT VDUT Ycq_carryb ocftl_carryb_1
Ccq_carryb  Ycq_carryb 0 {cmax_carryb}
Xcq_sumb    VDUT VDUT VGND VGND CLK VGND VGND VGND VDUT VDUT Ycq_sumb ocftl_sumb_1
Ccq_sumb    Ycq_sumb 0 {cmax_sumb}
Xcq_fa      VGND VGND VGND CLK VGND VGND VGND VDUT VDUT Ycq_cout Ycq_sum ocftl_fa_1
Ccq_cout    Ycq_cout 0 {cmax_fa_cout}
Ccq_sum     Ycq_sum  0 {cmax_fa_sum}
Xcq_fa2     VGND VGND VGND CLK VGND VGND VGND VDUT VDUT Ycq_fa2_cout Ycq_fa2_sum ocftl_fa_2
Ccq_fa2_cout  Ycq_fa2_cout 0 {cmax_fa2_cout}
Ccq_fa2_sum   Ycq_fa2_sum  0 {cmax_fa2_sum}
Xcq_ha      VGND VGND CLK VGND VGND VGND VDUT VDUT Ycq_ha_cout Ycq_ha_sum ocftl_ha_1
Ccq_ha_cout   Ycq_ha_cout  0 {cmax_ha_cout}
Ccq_ha_sum    Ycq_ha_sum   0 {cmax_ha_sum}

* ===========================================================================
* Transient
* ===========================================================================
.tran 2p 10.5n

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
wrdata window.dat v(CLK) v(CLKB) v(YCQ) v(CLK_SHORT) v(CLKB_SHORT) v(YCQ_CARRYB) v(YCQ_SUMB)
+ v(xcq_fa.cout_n) v(xcq_fa.sum_n) v(xcq_fa2.cout_n) v(xcq_fa2.sum_n) v(xcq_ha.k_n) v(xcq_ha.sum_n)
quit
.endc

.end
