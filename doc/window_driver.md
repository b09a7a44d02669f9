<!--
---------------------------------------------------------------------------
window_driver.md  CLKB window driver and its benches
---------------------------------------------------------------------------
-->

# Window driver

## 1 Design

The window driver makes CLKB from CLK for a net of EE-FTL stages. It computes CLKB = !(CLK | CLKD), so CLKB rises a window W after CLK falls and falls one gate delay after CLK rises (OCFTL adder cells: architecture, sections 1.2 and 1.3). The delay is built from two stages of kit cells ahead of ocftl_clkinv_2. Each stage is a delay cell followed by an or2 whose other input is CLK, so that

    stage_0 = CLK
    stage_k = or2(CLK, delay(stage_k-1))    k = 1, 2
    CLKB    = ocftl_clkinv_2(stage_2)

CLK enters every stage because a plain delay line keeps the previous low phase of CLK in CLKD. With a reset shorter than W, such a line raises CLKB at the start of evaluate and freezes every output low. With CLK in every stage, CLKD rises one or2 delay after CLK.

The driver is the subcircuit ocftl_window_driver, which every bench includes from the same file. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| CLK | input | Stage clock, high in reset |
| CLKB | output | Window clock, rises W after CLK falls |
| VGND | supply | Ground and p-well bias |
| VPWR | supply | Supply and n-well bias |

The instances of the driver are listed below.

| Instance | Cell | Inputs | Output |
|---|---|---|---|
| Xdelay1 | sky130_fd_sc_hd__dlymetal6s6s_1 | CLK | delayed1 |
| Xor1 | sky130_fd_sc_hd__or2_1 | A = delayed1, B = CLK | stage1 |
| Xdelay2 | sky130_fd_sc_hd__dlymetal6s4s_1 | stage1 | delayed2 |
| Xor2 | sky130_fd_sc_hd__or2_1 | A = delayed2, B = CLK | stage2 |
| Xclkinv | ocftl_clkinv_2 | stage2 | CLKB |

The dlymetal6s cells are used because their rise is much faster than their fall (143 ps against 239 ps for dlymetal6s6s_1 at tt). The window adds up the fall delays, while the shortest usable reset is set by the rise of the last delay cell. CLK drives pin B of each or2, the input next to the output in the pull-up stack, which gives the shorter CLK to CLKB delay at the start of reset. In a routed block every instance of the driver must be set_dont_touch before global placement.

## 2 Timing

The driver was simulated on the schematic netlists with CLK edges of 50 ps. CLKB drives the CLKB net of the chain20 bench, 20 ocftl_inv_1 stages of which every other one is in contention. The window is measured from CLK falling through vdd/2 to CLKB rising through vdd/2, and the overlap is the time both are above vdd/2 after CLK rises.

| Figure | tt_025C_1v80 | ss_100C_1v60 | Limit |
|---|---|---|---|
| Window W | 786 ps | 1297 ps | at least 1.2 ns at ss |
| Overlap at the start of reset | 90 ps | 138 ps | at most 150 ps |
| C-Q rise of ocftl_inv_1 at 10 fF | 332 ps | 422 ps | |
| Window margin over the C-Q rise | 137% | 208% | at least 25% |
| Least passing window of chain20, ideal CLK and CLKB | 0.5 ns | 0.7 ns | |

With no load on CLKB the window is about 20 ps shorter and the overlap reaches 143 ps at ss, because the T4 devices of the contended stages help to discharge CLKB.

## 3 Minimum CLK high time

The window keeps its full length only if CLKD has risen before CLK falls again. The shortest high times for which the window after a long evaluate stays within 5% of its full length are given below, together with the shortest high time for which chain20 is still correct. Below these values the driver can emit a short CLKB pulse at the start of evaluate.

| High time (at vdd/2) | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| Window within 5% | 0.050 ns | 0.065 ns |
| chain20 correct | 0.09 ns or less | 0.11 ns |

The chain needs the longer reset because CLKB falls only at the end of the overlap. If CLK falls while CLKB is still high, T2 recharges X from CLKB at the start of evaluate (0.34 V on the last stage at ss with a 0.1 ns reset) and T3 is left partly off. The minimum CLK high time of the library is therefore 0.15 ns, and the chain20 and window benches use exactly this reset. With the or2 gates replaced by buffers (a plain delay line) the same chain20 run has 17 wrong stages at both corners.

## 4 Benches

Every bench includes the driver, feeds it from its own supply VPWR and puts the cells under test on a separate supply. CLK is a PULSE source with 50 ps edges. Each deck computes its figures with .meas. The chain20, levels and contention decks also write their waveforms for the post-processing of the sign-off configuration, which prints the same figure names. The figures are listed below with their values on the schematic netlists, as computed by the decks.

| Bench | Figure | Measures | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|---|
| chain20 | even_errors | Even stages of a 20-stage ocftl_inv_1 chain outside 20% of the right rail 10 ps before CLK rises, input 0 then input 1, after a 0.15 ns reset | 0 | 0 |
| chain20 | stage_errors | All stages, counted as above | 0 | 0 |
| levels | vol_mv_inv_1 | Highest Y of a stage with A = 1 from CLK falling until CLKB rises through vdd/2 | 75.2 mV | 79.6 mV |
| levels | swing_pct_inv_1 | Lowest evaluated high of a stage with A = 0 | 99.9% | 99.8% |
| levels | swing_pct_clkinv_2 | Lowest CLKB high level | 100.0% | 100.0% |
| contention | late_ua_inv_1 | Supply current of a stage with A = 1, 0.5 ns after CLKB rises through vdd/2 | 0.00011 uA | 0.00089 uA |
| window | window_ps | Window W after a long reset | 786 | 1297 |
| window | cq_ps | C-Q rise of ocftl_inv_1 with A = 0 into 10 fF, ideal CLK, CLKB tied low | 332 | 422 |
| window | margin_pct | (window_ps - cq_ps) / cq_ps | 137 | 208 |
| window | overlap_ps | CLK and CLKB both above vdd/2 after a long evaluate | 90 | 138 |
| window | short_window_pct | Window after a 0.15 ns reset, in % of the window after a long one | 99.99 | 99.89 |

A stage left between the rails counts as an error in chain20. In levels, VOL is taken only after the last input has settled, and A is settled before CLK falls. The lowest high is read from the first droop below the running maximum, once the signal has passed 90% of vdd, until CLK starts to rise. A level that only rises counts at its final value. A window starting at the 90% crossing itself would always read 90% or less and could never meet the 95% row of ocftl_clkinv_2.

The contention bench has no CLKB load other than the stage under test and its load. With the 20-stage CLKB net the last part of the CLKB edge is slow at ss (68% of vdd is reached at once, 98% about 0.7 ns later), and 0.5 ns after CLKB crosses vdd/2 the stage still returns charge to its supply. With T2's gate cut from Y and tied to VPWR the bench reads 38.8 uA at tt and 26.9 uA at ss. With the gate tied to VGND it reads 0.00011 uA and 0.00084 uA, so that variant is not caught.
