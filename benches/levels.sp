* cell fetch
VDD VPWR 0 {vdd}
V0 VGND 0 0
X1 a VGND VGND VPWR VPWR b1 sky130_fd_sc_hd__dlygate4sd1_1
X2 a VGND VGND VPWR VPWR b2 sky130_fd_sc_hd__dlygate4sd2_1
X3 a VGND VGND VPWR VPWR b3 sky130_fd_sc_hd__dlygate4sd3_1
X4 a VGND VGND VPWR VPWR b4 sky130_fd_sc_hd__clkdlybuf4s50_1
X5 a VGND VGND VPWR VPWR b5 sky130_fd_sc_hd__dlymetal6s6s_1
X6 a a VGND VGND VPWR VPWR c1 sky130_fd_sc_hd__or2_1
X7 a a VGND VGND VPWR VPWR c2 sky130_fd_sc_hd__or2_2
X8 a a VGND VGND VPWR VPWR c3 sky130_fd_sc_hd__or2_4
X11 a VGND VGND VPWR VPWR c6 ocftl_clkinv_2
X12 a a a VGND VGND VPWR VPWR c7 ocftl_inv_1
X13 a VGND VGND VPWR VPWR b6 sky130_fd_sc_hd__clkdlybuf4s25_1
X14 a VGND VGND VPWR VPWR b7 sky130_fd_sc_hd__dlymetal6s4s_1
X15 a VGND VGND VPWR VPWR b8 sky130_fd_sc_hd__dlymetal6s2s_1
X16 a VGND VGND VPWR VPWR b9 sky130_fd_sc_hd__clkdlybuf4s15_1
X17 a VGND VGND VPWR VPWR b10 sky130_fd_sc_hd__clkdlybuf4s18_1
VA a 0 0
.tran 5p 1n
.meas tran z FIND v(a) AT=0.5n
.end
