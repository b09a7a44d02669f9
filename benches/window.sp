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

* The first reset is the operating point, a long high phase. Every later
* reset lasts 0.25 ns, the minimum CLK high time rounded up.
VCLK   CLK    0  PULSE({vdd} 0 1n 50p 50p 2.95n 3.25n)

* ===========================================================================
* Window driver and its CLKB load
* ===========================================================================
Xdriver  CLK CLKB VGND VPWR ocftl_window_driver

.subckt clkb_load CLK CLKB VGND VPWR
X1   VPWR CLK CLKB VGND VGND VPWR VPWR Y1  ocftl_inv_1
X2   VPWR CLK CLKB VGND VGND VPWR VPWR Y2  ocftl_inv_1
X3   VPWR CLK CLKB VGND VGND VPWR VPWR Y3  ocftl_inv_1
X4   VPWR CLK CLKB VGND VGND VPWR VPWR Y4  ocftl_inv_1
X5   VPWR CLK CLKB VGND VGND VPWR VPWR Y5  ocftl_inv_1
X6   VPWR CLK CLKB VGND VGND VPWR VPWR Y6  ocftl_inv_1
X7   VPWR CLK CLKB VGND VGND VPWR VPWR Y7  ocftl_inv_1
X8   VPWR CLK CLKB VGND VGND VPWR VPWR Y8  ocftl_inv_1
X9   VPWR CLK CLKB VGND VGND VPWR VPWR Y9  ocftl_inv_1
X10  VPWR CLK CLKB VGND VGND VPWR VPWR Y10 ocftl_inv_1
X11  VPWR CLK CLKB VGND VGND VPWR VPWR Y11 ocftl_inv_1
X12  VPWR CLK CLKB VGND VGND VPWR VPWR Y12 ocftl_inv_1
X13  VPWR CLK CLKB VGND VGND VPWR VPWR Y13 ocftl_inv_1
X14  VPWR CLK CLKB VGND VGND VPWR VPWR Y14 ocftl_inv_1
X15  VPWR CLK CLKB VGND VGND VPWR VPWR Y15 ocftl_inv_1
X16  VPWR CLK CLKB VGND VGND VPWR VPWR Y16 ocftl_inv_1
X17  VPWR CLK CLKB VGND VGND VPWR VPWR Y17 ocftl_inv_1
X18  VPWR CLK CLKB VGND VGND VPWR VPWR Y18 ocftl_inv_1
X19  VPWR CLK CLKB VGND VGND VPWR VPWR Y19 ocftl_inv_1
X20  VPWR CLK CLKB VGND VGND VPWR VPWR Y20 ocftl_inv_1
.ends clkb_load

* A held high puts every load stage in contention, the heaviest CLKB load
Xload  CLK CLKB VGND VLOAD clkb_load

* ===========================================================================
* C-Q rise at max_capacitance
* ===========================================================================
* CLKB is tied low so that the hold phase never cuts the rise short.
Xcq    VGND CLK VGND VGND VGND VDUT VDUT Ycq ocftl_inv_1
Ccq    Ycq  0   10f

* ===========================================================================
* Measurements
* ===========================================================================
.tran 2p 6n

.meas tran window_long  TRIG v(CLK) VAL='vdd/2' FALL=1  TARG v(CLKB) VAL='vdd/2' RISE=1
.meas tran window_short TRIG v(CLK) VAL='vdd/2' FALL=2  TARG v(CLKB) VAL='vdd/2' RISE=2
.meas tran cq           TRIG v(CLK) VAL='vdd/2' FALL=1  TARG v(Ycq)  VAL='vdd/2' RISE=1
.meas tran overlap      TRIG v(CLK) VAL='vdd/2' RISE=1  TARG v(CLKB) VAL='vdd/2' FALL=1

.meas tran window_ps        param='window_long*1e12'
.meas tran cq_ps            param='cq*1e12'
.meas tran margin_pct       param='(window_long - cq)/cq*100'
.meas tran overlap_ps       param='overlap*1e12'
.meas tran short_window_pct param='window_short/window_long*100'

.end
