* ---------------------------------------------------------------------------
* window_driver.sp  CLKB window driver and load shared by the benches
* ---------------------------------------------------------------------------

* CLK enters every stage, so that CLKD rises one gate after CLK whatever the
* length of the previous low phase. CLK uses pin B, the input next to the
* output in the pull-up stack, because it is the faster one. The last OR is
* a nor2_4 and an inv_4 rather than an or2, whose small inner NOR made the
* overlap at the start of reset too long at ss. Four stages give a window
* that a 20-stage chain with the wiring of a routed block fills by its last
* stage edge with margin (Window driver and benches, section 2).
.subckt ocftl_window_driver CLK CLKB VGND VPWR

* stages 1 to 3
Xdelay1  CLK       VGND VGND VPWR VPWR delayed1  sky130_fd_sc_hd__dlymetal6s4s_1
Xor1     delayed1  CLK  VGND VGND VPWR VPWR stage1 sky130_fd_sc_hd__or2_1
Xdelay2  stage1    VGND VGND VPWR VPWR delayed2  sky130_fd_sc_hd__dlymetal6s4s_1
Xor2     delayed2  CLK  VGND VGND VPWR VPWR stage2 sky130_fd_sc_hd__or2_1
Xdelay3  stage2    VGND VGND VPWR VPWR delayed3  sky130_fd_sc_hd__dlymetal6s4s_1
Xor3     delayed3  CLK  VGND VGND VPWR VPWR stage3 sky130_fd_sc_hd__or2_1

* stage 4
Xdelay4  stage3    VGND VGND VPWR VPWR delayed4  sky130_fd_sc_hd__dlymetal6s4s_1
Xnor4    delayed4  CLK  VGND VGND VPWR VPWR either4  sky130_fd_sc_hd__nor2_4
Xinv4    either4     VGND VGND VPWR VPWR stage4    sky130_fd_sc_hd__inv_4

* CLKB = !(CLK | CLKD)
Xclkinv  stage4    VGND VGND VPWR VPWR CLKB      ocftl_clkinv_2

.ends ocftl_window_driver

* The CLKB net of chain20 as a load, every other stage in contention
.subckt clkb_load CLK CLKB VGND VPWR
X1   VPWR CLK CLKB VGND VGND VPWR VPWR Y1  ocftl_inv_1
X2   VGND CLK CLKB VGND VGND VPWR VPWR Y2  ocftl_inv_1
X3   VPWR CLK CLKB VGND VGND VPWR VPWR Y3  ocftl_inv_1
X4   VGND CLK CLKB VGND VGND VPWR VPWR Y4  ocftl_inv_1
X5   VPWR CLK CLKB VGND VGND VPWR VPWR Y5  ocftl_inv_1
X6   VGND CLK CLKB VGND VGND VPWR VPWR Y6  ocftl_inv_1
X7   VPWR CLK CLKB VGND VGND VPWR VPWR Y7  ocftl_inv_1
X8   VGND CLK CLKB VGND VGND VPWR VPWR Y8  ocftl_inv_1
X9   VPWR CLK CLKB VGND VGND VPWR VPWR Y9  ocftl_inv_1
X10  VGND CLK CLKB VGND VGND VPWR VPWR Y10 ocftl_inv_1
X11  VPWR CLK CLKB VGND VGND VPWR VPWR Y11 ocftl_inv_1
X12  VGND CLK CLKB VGND VGND VPWR VPWR Y12 ocftl_inv_1
X13  VPWR CLK CLKB VGND VGND VPWR VPWR Y13 ocftl_inv_1
X14  VGND CLK CLKB VGND VGND VPWR VPWR Y14 ocftl_inv_1
X15  VPWR CLK CLKB VGND VGND VPWR VPWR Y15 ocftl_inv_1
X16  VGND CLK CLKB VGND VGND VPWR VPWR Y16 ocftl_inv_1
X17  VPWR CLK CLKB VGND VGND VPWR VPWR Y17 ocftl_inv_1
X18  VGND CLK CLKB VGND VGND VPWR VPWR Y18 ocftl_inv_1
X19  VPWR CLK CLKB VGND VGND VPWR VPWR Y19 ocftl_inv_1
X20  VGND CLK CLKB VGND VGND VPWR VPWR Y20 ocftl_inv_1
.ends clkb_load

* The driver of the 16-bit adder, in the form of ocftl_window_driver with
* six stages instead of four.
.subckt ocftl_adder_window_driver CLK CLKB VGND VPWR

* stages 1 to 5
Xdelay1  CLK       VGND VGND VPWR VPWR delayed1  sky130_fd_sc_hd__dlymetal6s4s_1
Xor1     delayed1  CLK  VGND VGND VPWR VPWR stage1 sky130_fd_sc_hd__or2_1
Xdelay2  stage1    VGND VGND VPWR VPWR delayed2  sky130_fd_sc_hd__dlymetal6s4s_1
Xor2     delayed2  CLK  VGND VGND VPWR VPWR stage2 sky130_fd_sc_hd__or2_1
Xdelay3  stage2    VGND VGND VPWR VPWR delayed3  sky130_fd_sc_hd__dlymetal6s4s_1
Xor3     delayed3  CLK  VGND VGND VPWR VPWR stage3 sky130_fd_sc_hd__or2_1
Xdelay4  stage3    VGND VGND VPWR VPWR delayed4  sky130_fd_sc_hd__dlymetal6s4s_1
Xor4     delayed4  CLK  VGND VGND VPWR VPWR stage4 sky130_fd_sc_hd__or2_1
Xdelay5  stage4    VGND VGND VPWR VPWR delayed5  sky130_fd_sc_hd__dlymetal6s4s_1
Xor5     delayed5  CLK  VGND VGND VPWR VPWR stage5 sky130_fd_sc_hd__or2_1

* stage 6
Xdelay6  stage5    VGND VGND VPWR VPWR delayed6  sky130_fd_sc_hd__dlymetal6s4s_1
Xnor6    delayed6  CLK  VGND VGND VPWR VPWR either6  sky130_fd_sc_hd__nor2_4
Xinv6    either6     VGND VGND VPWR VPWR stage6    sky130_fd_sc_hd__inv_4

* CLKB = !(CLK | CLKD)
Xclkinv  stage6    VGND VGND VPWR VPWR CLKB      ocftl_clkinv_2

.ends ocftl_adder_window_driver
