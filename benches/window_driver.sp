* ---------------------------------------------------------------------------
* window_driver.sp  CLKB window driver shared by the benches
* ---------------------------------------------------------------------------

* CLK enters every stage's or2 so that CLKD rises one or2 delay after CLK,
* whatever the length of the previous low phase. CLK uses pin B, the input
* next to the output in the or2 pull-up stack, because it is the faster one.
.subckt ocftl_window_driver CLK CLKB VGND VPWR

* stage 1
Xdelay1  CLK      VGND VGND VPWR VPWR delayed1 sky130_fd_sc_hd__dlymetal6s6s_1
Xor1     delayed1 CLK  VGND VGND VPWR VPWR stage1 sky130_fd_sc_hd__or2_1

* stage 2
Xdelay2  stage1   VGND VGND VPWR VPWR delayed2 sky130_fd_sc_hd__dlymetal6s4s_1
Xor2     delayed2 CLK  VGND VGND VPWR VPWR stage2 sky130_fd_sc_hd__or2_1

* CLKB = !(CLK | CLKD)
Xclkinv  stage2   VGND VGND VPWR VPWR CLKB     ocftl_clkinv_2

.ends ocftl_window_driver
