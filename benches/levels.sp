OCFTL levels bench
* ---------------------------------------------------------------------------
* levels.sp  contended lows, evaluated highs and CLKB high level
* ---------------------------------------------------------------------------

.include benches/window_driver.sp

* ===========================================================================
* Supplies and clock
* ===========================================================================
VPWR   VPWR   0  {vdd}
VDUT   VDUT   0  {vdd}
VLOAD  VLOAD  0  {vdd}
VGND   VGND   0  0

VCLK   CLK    0  PULSE({vdd} 0 1n 50p 50p 4.95n 8n)

* A of the contended stage, settled long before CLK falls
VA     A_LOW  0  {vdd}

* high inputs of the adder cells
VONE   ONE    0  {vdd}

* ===========================================================================
* Window drivers and their CLKB loads
* ===========================================================================
Xdriver  CLK CLKB VGND VPWR ocftl_window_driver

* The CLKB net of chain20, every other stage in contention
Xload  CLK CLKB VGND VLOAD clkb_load

* The adder cells have a driver of their own, so that their contended stages
* leave the CLKB of ocftl_inv_1 and ocftl_clkinv_2 as it was, and the cells of
* release 2 a third, so that the release 1 adders keep their CLKB load.
Xdriver_adder   CLK CLKB_ADDER   VGND VPWR ocftl_window_driver
Xdriver_adder2  CLK CLKB_ADDER2  VGND VPWR ocftl_window_driver

* ===========================================================================
* ocftl_inv_1, each stage loaded by one stage
* ===========================================================================
Xlow      A_LOW   CLK CLKB VGND VGND VDUT  VDUT  Y_LOW   ocftl_inv_1
Xlowout   Y_LOW   CLK CLKB VGND VGND VLOAD VLOAD Z_LOW   ocftl_inv_1
Xhigh     VGND    CLK CLKB VGND VGND VDUT  VDUT  Y_HIGH  ocftl_inv_1
Xhighout  Y_HIGH  CLK CLKB VGND VGND VLOAD VLOAD Z_HIGH  ocftl_inv_1

* ===========================================================================
* ocftl_carryb_1 and ocftl_sumb_1, each carry loaded by the K_N of a sum
* ===========================================================================
* Two nfets in series pull CARRY_LOW down, the two branches together
* CARRY_KILL. SUM_LOW has only its three-nfet branch on. SUM_GLITCH rises
* until its K_N rises and then settles low.
*              A    B     C     K_N         CLK CLKB
Xcarry_low     ONE  ONE   VGND              CLK CLKB_ADDER VGND VGND VDUT VDUT CARRY_LOW   ocftl_carryb_1
Xcarry_kill    ONE  ONE   ONE               CLK CLKB_ADDER VGND VGND VDUT VDUT CARRY_KILL  ocftl_carryb_1
Xcarry_high    ONE  VGND  VGND              CLK CLKB_ADDER VGND VGND VDUT VDUT CARRY_HIGH  ocftl_carryb_1

Xsum_low       ONE  ONE   ONE   CARRY_KILL  CLK CLKB_ADDER VGND VGND VDUT VDUT SUM_LOW     ocftl_sumb_1
Xsum_glitch    ONE  VGND  VGND  CARRY_HIGH  CLK CLKB_ADDER VGND VGND VDUT VDUT SUM_GLITCH  ocftl_sumb_1
Xsum_high      ONE  ONE   VGND  CARRY_LOW   CLK CLKB_ADDER VGND VGND VDUT VDUT SUM_HIGH    ocftl_sumb_1

Xsum_lowout     SUM_LOW     CLK CLKB_ADDER VGND VGND VLOAD VLOAD Z_SUM_LOW     ocftl_inv_1
Xsum_glitchout  SUM_GLITCH  CLK CLKB_ADDER VGND VGND VLOAD VLOAD Z_SUM_GLITCH  ocftl_inv_1
Xsum_highout    SUM_HIGH    CLK CLKB_ADDER VGND VGND VLOAD VLOAD Z_SUM_HIGH    ocftl_inv_1

* ===========================================================================
* ocftl_fa_1, inner stages probed, each output loaded by one stage
* ===========================================================================
* FA_SUM has both stages low, its sum through three nfets in series.
* FA_CARRY has its carry low through two in series and its sum high.
* FA_GLITCH has its carry high and its sum low after the glitch.
*             A    B     CIN
Xfa_sum       ONE  ONE   ONE   CLK CLKB_ADDER VGND VGND VDUT VDUT COUT_FA_SUM     SUM_FA_SUM     ocftl_fa_1
Xfa_carry     ONE  ONE   VGND  CLK CLKB_ADDER VGND VGND VDUT VDUT COUT_FA_CARRY   SUM_FA_CARRY   ocftl_fa_1
Xfa_glitch    ONE  VGND  VGND  CLK CLKB_ADDER VGND VGND VDUT VDUT COUT_FA_GLITCH  SUM_FA_GLITCH  ocftl_fa_1

Xfa_sum_c     COUT_FA_SUM     CLK CLKB_ADDER VGND VGND VLOAD VLOAD Z_COUT_FA_SUM     ocftl_inv_1
Xfa_sum_s     SUM_FA_SUM      CLK CLKB_ADDER VGND VGND VLOAD VLOAD Z_SUM_FA_SUM      ocftl_inv_1
Xfa_carry_c   COUT_FA_CARRY   CLK CLKB_ADDER VGND VGND VLOAD VLOAD Z_COUT_FA_CARRY   ocftl_inv_1
Xfa_carry_s   SUM_FA_CARRY    CLK CLKB_ADDER VGND VGND VLOAD VLOAD Z_SUM_FA_CARRY    ocftl_inv_1
Xfa_glitch_c  COUT_FA_GLITCH  CLK CLKB_ADDER VGND VGND VLOAD VLOAD Z_COUT_FA_GLITCH  ocftl_inv_1
Xfa_glitch_s  SUM_FA_GLITCH   CLK CLKB_ADDER VGND VGND VLOAD VLOAD Z_SUM_FA_GLITCH   ocftl_inv_1

* ===========================================================================
* ocftl_fa_2, in the same states as ocftl_fa_1
* ===========================================================================
*              A    B     CIN
Xfa2_sum       ONE  ONE   ONE   CLK CLKB_ADDER2 VGND VGND VDUT VDUT COUT_FA2_SUM     SUM_FA2_SUM     ocftl_fa_2
Xfa2_carry     ONE  ONE   VGND  CLK CLKB_ADDER2 VGND VGND VDUT VDUT COUT_FA2_CARRY   SUM_FA2_CARRY   ocftl_fa_2
Xfa2_glitch    ONE  VGND  VGND  CLK CLKB_ADDER2 VGND VGND VDUT VDUT COUT_FA2_GLITCH  SUM_FA2_GLITCH  ocftl_fa_2

Xfa2_sum_c     COUT_FA2_SUM     CLK CLKB_ADDER2 VGND VGND VLOAD VLOAD Z_COUT_FA2_SUM     ocftl_inv_1
Xfa2_sum_s     SUM_FA2_SUM      CLK CLKB_ADDER2 VGND VGND VLOAD VLOAD Z_SUM_FA2_SUM      ocftl_inv_1
Xfa2_carry_c   COUT_FA2_CARRY   CLK CLKB_ADDER2 VGND VGND VLOAD VLOAD Z_COUT_FA2_CARRY   ocftl_inv_1
Xfa2_carry_s   SUM_FA2_CARRY    CLK CLKB_ADDER2 VGND VGND VLOAD VLOAD Z_SUM_FA2_CARRY    ocftl_inv_1
Xfa2_glitch_c  COUT_FA2_GLITCH  CLK CLKB_ADDER2 VGND VGND VLOAD VLOAD Z_COUT_FA2_GLITCH  ocftl_inv_1
Xfa2_glitch_s  SUM_FA2_GLITCH   CLK CLKB_ADDER2 VGND VGND VLOAD VLOAD Z_SUM_FA2_GLITCH   ocftl_inv_1

* ===========================================================================
* ocftl_ha_1, inner stages probed, each output loaded by one stage
* ===========================================================================
* HA_CARRY has K_N low through two nfets in series and its sum high.
* HA_GLITCH has K_N high and its sum low after the glitch. No input state
* has both stages low.
*             A    B
Xha_carry     ONE  ONE   CLK CLKB_ADDER2 VGND VGND VDUT VDUT COUT_HA_CARRY   SUM_HA_CARRY   ocftl_ha_1
Xha_glitch    ONE  VGND  CLK CLKB_ADDER2 VGND VGND VDUT VDUT COUT_HA_GLITCH  SUM_HA_GLITCH  ocftl_ha_1

Xha_carry_c   COUT_HA_CARRY   CLK CLKB_ADDER2 VGND VGND VLOAD VLOAD Z_COUT_HA_CARRY   ocftl_inv_1
Xha_carry_s   SUM_HA_CARRY    CLK CLKB_ADDER2 VGND VGND VLOAD VLOAD Z_SUM_HA_CARRY    ocftl_inv_1
Xha_glitch_c  COUT_HA_GLITCH  CLK CLKB_ADDER2 VGND VGND VLOAD VLOAD Z_COUT_HA_GLITCH  ocftl_inv_1
Xha_glitch_s  SUM_HA_GLITCH   CLK CLKB_ADDER2 VGND VGND VLOAD VLOAD Z_SUM_HA_GLITCH   ocftl_inv_1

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
wrdata levels.dat v(CLK) v(CLKB) v(A_LOW) v(Y_LOW) v(Y_HIGH) v(CLKB_ADDER) v(ONE) v(CARRY_LOW) v(CARRY_KILL) v(CARRY_HIGH) v(SUM_LOW) v(SUM_GLITCH) v(SUM_HIGH) v(Xfa_sum.cout_n) v(Xfa_sum.sum_n) v(Xfa_carry.cout_n) v(Xfa_carry.sum_n) v(Xfa_glitch.cout_n) v(Xfa_glitch.sum_n)
+ v(CLKB_ADDER2) v(Xfa2_sum.cout_n) v(Xfa2_sum.sum_n) v(Xfa2_carry.cout_n) v(Xfa2_carry.sum_n) v(Xfa2_glitch.cout_n) v(Xfa2_glitch.sum_n)
+ v(Xha_carry.k_n) v(Xha_carry.sum_n) v(Xha_glitch.k_n) v(Xha_glitch.sum_n)
quit
.endc

.end
