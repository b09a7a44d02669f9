OCFTL contention bench
* ---------------------------------------------------------------------------
* contention.sp  supply current of contended stages after CLKB rises
* ---------------------------------------------------------------------------

.include benches/window_driver.sp

* ===========================================================================
* Supplies and clock
* ===========================================================================
VPWR   VPWR   0  {vdd}
VDUT   VDUT   0  {vdd}
VLOAD  VLOAD  0  {vdd}
VGND   VGND   0  0

* one ammeter from VDUT to each cell under test
VDUT_INV_1       VDUT  DUT_INV_1       0
VDUT_CARRYB_1    VDUT  DUT_CARRYB_1    0
VDUT_SUMB_1      VDUT  DUT_SUMB_1      0
VDUT_FA_1        VDUT  DUT_FA_1        0
VDUT_FA_2        VDUT  DUT_FA_2        0
VDUT_HA_1_CARRY  VDUT  DUT_HA_1_CARRY  0
VDUT_HA_1_SUM    VDUT  DUT_HA_1_SUM    0

VCLK   CLK    0  PULSE({vdd} 0 1n 50p 50p 4.95n 8n)

* pull-downs held on through the evaluate
VA     A      0  {vdd}

* ===========================================================================
* Window drivers, one for each cell
* ===========================================================================
* No further CLKB load here. Contended neighbours slow the last part of the
* CLKB edge, and 0.5 ns after CLKB crosses vdd/2 the stage would still be
* returning charge to its supply.
Xdriver           CLK CLKB           VGND VPWR ocftl_window_driver
Xdriver_carryb    CLK CLKB_CARRYB    VGND VPWR ocftl_window_driver
Xdriver_sumb      CLK CLKB_SUMB      VGND VPWR ocftl_window_driver
Xdriver_fa        CLK CLKB_FA        VGND VPWR ocftl_window_driver
Xdriver_fa2       CLK CLKB_FA2       VGND VPWR ocftl_window_driver
Xdriver_ha_carry  CLK CLKB_HA_CARRY  VGND VPWR ocftl_window_driver
Xdriver_ha_sum    CLK CLKB_HA_SUM    VGND VPWR ocftl_window_driver

* ===========================================================================
* Cells under test, each output loaded by one stage
* ===========================================================================
Xdut   A  CLK CLKB VGND VGND DUT_INV_1 DUT_INV_1 Y  ocftl_inv_1
Xout   Y  CLK CLKB VGND VGND VLOAD     VLOAD     Z  ocftl_inv_1

* K_N low, as from a carry stage with the same inputs, leaves only the
* three-nfet branch of the sum stage on.
Xcarryb      A A A       CLK CLKB_CARRYB VGND VGND DUT_CARRYB_1 DUT_CARRYB_1 COUT_N  ocftl_carryb_1
Xcarryb_out  COUT_N      CLK CLKB_CARRYB VGND VGND VLOAD        VLOAD        Z_COUT_N ocftl_inv_1
Xsumb        A A A VGND  CLK CLKB_SUMB   VGND VGND DUT_SUMB_1   DUT_SUMB_1   SUM_N   ocftl_sumb_1
Xsumb_out    SUM_N       CLK CLKB_SUMB   VGND VGND VLOAD        VLOAD        Z_SUM_N ocftl_inv_1

Xfa          A A A       CLK CLKB_FA     VGND VGND DUT_FA_1     DUT_FA_1     COUT SUM ocftl_fa_1
Xfa_cout     COUT        CLK CLKB_FA     VGND VGND VLOAD        VLOAD        Z_COUT  ocftl_inv_1
Xfa_sum      SUM         CLK CLKB_FA     VGND VGND VLOAD        VLOAD        Z_SUM   ocftl_inv_1

Xfa2         A A A       CLK CLKB_FA2    VGND VGND DUT_FA_2     DUT_FA_2     COUT2 SUM2 ocftl_fa_2
Xfa2_cout    COUT2       CLK CLKB_FA2    VGND VGND VLOAD        VLOAD        Z_COUT2 ocftl_inv_1
Xfa2_sum     SUM2        CLK CLKB_FA2    VGND VGND VLOAD        VLOAD        Z_SUM2  ocftl_inv_1

* No input state of ocftl_ha_1 contends both of its stages: A = B = 1 pulls
* K_N down, and A = 1 with B = 0 pulls SUM_N down. Each state has its own
* cell, meter and driver.
Xha_carry    A A         CLK CLKB_HA_CARRY VGND VGND DUT_HA_1_CARRY DUT_HA_1_CARRY COUT_HC SUM_HC ocftl_ha_1
Xha_carry_c  COUT_HC     CLK CLKB_HA_CARRY VGND VGND VLOAD          VLOAD          Z_COUT_HC ocftl_inv_1
Xha_carry_s  SUM_HC      CLK CLKB_HA_CARRY VGND VGND VLOAD          VLOAD          Z_SUM_HC  ocftl_inv_1
Xha_sum      A VGND      CLK CLKB_HA_SUM   VGND VGND DUT_HA_1_SUM   DUT_HA_1_SUM   COUT_HS SUM_HS ocftl_ha_1
Xha_sum_c    COUT_HS     CLK CLKB_HA_SUM   VGND VGND VLOAD          VLOAD          Z_COUT_HS ocftl_inv_1
Xha_sum_s    SUM_HS      CLK CLKB_HA_SUM   VGND VGND VLOAD          VLOAD          Z_SUM_HS  ocftl_inv_1

* ===========================================================================
* Transient
* ===========================================================================
.tran 2p 6.4n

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
wrdata contention.dat v(CLK) v(CLKB) i(VDUT_INV_1) v(CLKB_CARRYB) i(VDUT_CARRYB_1) v(CLKB_SUMB) i(VDUT_SUMB_1) v(CLKB_FA) i(VDUT_FA_1)
+ v(CLKB_FA2) i(VDUT_FA_2) v(CLKB_HA_CARRY) i(VDUT_HA_1_CARRY) v(CLKB_HA_SUM) i(VDUT_HA_1_SUM)
quit
.endc

.end
