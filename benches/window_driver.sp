* window driver test
.subckt ocftl_window_driver CLK CLKB VGND VPWR
X1 CLK VGND VGND VPWR VPWR D1 sky130_fd_sc_hd__dlygate4sd3_1
X2 CLK D1 VGND VGND VPWR VPWR S1 sky130_fd_sc_hd__or2_1
X3 S1 VGND VGND VPWR VPWR D2 sky130_fd_sc_hd__dlygate4sd3_1
X4 CLK D2 VGND VGND VPWR VPWR S2 sky130_fd_sc_hd__or2_1
X5 S2 VGND VGND VPWR VPWR CLKB ocftl_clkinv_2
.ends
