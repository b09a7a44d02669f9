OCFTL chain20_routed bench
* ---------------------------------------------------------------------------
* chain20_routed.sp  20-stage ocftl_inv_1 chain with the wiring of ocftl_rows
* ---------------------------------------------------------------------------
* Written by python/ocftl/chainwiring.py from the SPEF of the routed
* ocftl_rows (make blocks); do not edit, run make chain-bench.

.include benches/window_driver.sp

* ===========================================================================
* Supplies, clock and input
* ===========================================================================
VPWR    VPWR    0  {vdd}
VCHAIN  VCHAIN  0  {vdd}
VGND    VGND    0  0

* The block's clock: 8 ns cycles with CLK high for the 1 ns reset, through
* a kit clock buffer. The input goes 0, 1, 0 in three evaluates; it moves
* in the reset, as from the block's input flop.
VCLK    CLKIN   0  PULSE({vdd} 0 1n 50p 50p 6.95n 8n)
XCLK    CLKIN   VGND VGND VPWR VPWR CLK  sky130_fd_sc_hd__clkbuf_4
VIN     INN     0  PWL(0 {vdd} 8.3n {vdd} 8.35n 0 16.3n 0 16.35n {vdd})
XIN     INN     VGND VGND VPWR VPWR N0   sky130_fd_sc_hd__inv_1

Xdriver CLK CLKB VGND VPWR ocftl_window_driver

* ===========================================================================
* Chain, with stage 20 into a flop as in the block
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
XFLOP CLK N20 VGND VGND VPWR VPWR Q sky130_fd_sc_hd__dfxtp_1

* ===========================================================================
* Wiring of the routed ocftl_rows, from the SPEF of make blocks
* ===========================================================================
* bench node, block net
CW0   N0                 0  1.0100f  $ chain0
CW1   N1                 0  0.4803f  $ chain1
CW2   N2                 0  1.1159f  $ chain2
CW3   N3                 0  0.9944f  $ chain3
CW4   N4                 0  1.1005f  $ chain4
CW5   N5                 0  0.4934f  $ chain5
CW6   N6                 0  1.6967f  $ chain6
CW7   N7                 0  0.8376f  $ chain7
CW8   N8                 0  0.4945f  $ chain8
CW9   N9                 0  0.2404f  $ chain9
CW10  N10                0  0.4854f  $ chain10
CW11  N11                0  0.8767f  $ chain11
CW12  N12                0  0.5667f  $ chain12
CW13  N13                0  1.8127f  $ chain13
CW14  N14                0  0.2349f  $ chain14
CW15  N15                0  0.6045f  $ chain15
CW16  N16                0  0.7269f  $ chain16
CW17  N17                0  0.5519f  $ chain17
CW18  N18                0  0.4261f  $ chain18
CW19  N19                0  0.6963f  $ chain19
CW20  N20                0  0.7227f  $ chain20
CW21  CLKB               0  16.6319f  $ chain_clkb
CW22  xdriver.delayed1   0  0.2828f  $ chain_win_delayed1
CW23  xdriver.stage1     0  1.2397f  $ chain_win_stage1
CW24  xdriver.delayed2   0  0.5056f  $ chain_win_delayed2
CW25  xdriver.stage2     0  0.6733f  $ chain_win_stage2
CW26  xdriver.delayed3   0  1.5517f  $ chain_win_delayed3
CW27  xdriver.stage3     0  1.5334f  $ chain_win_stage3
CW28  xdriver.delayed4   0  0.4260f  $ chain_win_delayed4
CW29  xdriver.either4    0  0.2067f  $ chain_win_either4
CW30  xdriver.stage4     0  1.1282f  $ chain_win_stage4

* ===========================================================================
* Transient
* ===========================================================================
.tran 2p 24.6n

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
wrdata chain20_routed.dat v(CLK) v(CLKB) v(N0) v(N1) v(N2) v(N3) v(N4) v(N5) v(N6) v(N7) v(N8) v(N9) v(N10) v(N11) v(N12) v(N13) v(N14) v(N15) v(N16) v(N17) v(N18) v(N19) v(N20)
quit
.endc

.end
