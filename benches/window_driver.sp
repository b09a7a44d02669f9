* ---------------------------------------------------------------------------
* window_driver.sp  CLKB window driver shared by the benches
* ---------------------------------------------------------------------------

* CLK enters every stage, so that CLKD rises one gate after CLK whatever the
* length of the previous low phase. CLK uses pin B, the input next to the
* output in the pull-up stack, because it is the faster one. The last OR is
* a nor2_4 and an inv_4 rather than an or2, whose small inner NOR made the
* overlap at the start of reset too long at ss.
.subckt ocftl_window_driver CLK CLKB VGND VPWR

* stage 1
Xdelay1  CLK       VGND VGND VPWR VPWR delayed1  sky130_fd_sc_hd__dlymetal6s4s_1
Xor1     delayed1  CLK  VGND VGND VPWR VPWR stage1 sky130_fd_sc_hd__or2_1

* stage 2
Xdelay2  stage1    VGND VGND VPWR VPWR delayed2  sky130_fd_sc_hd__dlymetal6s4s_1
Xnor2    delayed2  CLK  VGND VGND VPWR VPWR either2  sky130_fd_sc_hd__nor2_4
Xinv2    either2     VGND VGND VPWR VPWR stage2    sky130_fd_sc_hd__inv_4

* CLKB = !(CLK | CLKD)
Xclkinv  stage2    VGND VGND VPWR VPWR CLKB      ocftl_clkinv_2

.ends ocftl_window_driver
