<!--
---------------------------------------------------------------------------
window_driver.md  CLKB window driver and the sign-off benches
---------------------------------------------------------------------------
-->

# Window driver and benches

## 1 Design

The window driver makes CLKB from CLK for a net of EE-FTL stages. It computes CLKB = !(CLK | CLKD), so CLKB rises a window W after CLK falls and falls a few gates after CLK rises (OCFTL adder cells: architecture, sections 1.2 and 1.3). The delay is built from kit cells ahead of ocftl_clkinv_2, in four stages:

    stage_0 = CLK
    stage_k = CLK | delay(stage_k-1)    k = 1 to 4
    CLKB    = ocftl_clkinv_2(stage_4)

CLK enters every stage because a plain delay line keeps the previous low phase of CLK in CLKD. With a reset shorter than W such a line raises CLKB at the start of evaluate and freezes every output low (second review of the plan, case 1). With CLK in every stage, CLKD rises a few gates after CLK whatever came before.

The driver is the subcircuit ocftl_window_driver in benches/window_driver.sp, which every bench includes. The same file holds clkb_load, the CLKB net of chain20 (20 stages, every other one in contention), which the levels and window benches hang on the driver. The ports of the driver are listed below.

| Port | Direction | Function |
|---|---|---|
| CLK | input | Stage clock, high in reset |
| CLKB | output | Window clock, rises W after CLK falls |
| VGND | supply | Ground and p-well bias |
| VPWR | supply | Supply and n-well bias |

The instances of the driver are listed below.

| Instance | Cell | Inputs | Output |
|---|---|---|---|
| Xdelay1 to Xdelay4 | sky130_fd_sc_hd__dlymetal6s4s_1 | CLK, then stage1 to stage3 | delayed1 to delayed4 |
| Xor1 to Xor3 | sky130_fd_sc_hd__or2_1 | A = delayedk, B = CLK | stage1 to stage3 |
| Xnor4 | sky130_fd_sc_hd__nor2_4 | A = delayed4, B = CLK | either4 |
| Xinv4 | sky130_fd_sc_hd__inv_4 | either4 | stage4 |
| Xclkinv | ocftl_clkinv_2 | stage4 | CLKB |

The window must cover both the C-Q rise of every stage at its max_capacitance and the ripple of a chain: in a chain every stage rises in its C-Q, and each is then pulled low by the stage before it and releases the next, one stage at a time. With four stages the 20-stage chain with the wiring of the routed ocftl_rows makes its last stage edge with at least the margin of the window bench, 25% (section 2). The dlymetal6s cells rise much faster than they fall, so the window adds up their slow falls while the reset can stay short. The last OR is a nor2_4 and an inv_4, because the small inner NOR of an or2 (or2_4 included) made CLK to CLKB at the start of reset 156 ps at ss, above the 150 ps limit. In a routed block every instance of the driver must be set_dont_touch before global placement.

The 16-bit adder needs a longer window (section 2), so the same file holds ocftl_adder_window_driver for it. It has the ports of ocftl_window_driver and the same form in six stages, stage_k = CLK | delay(stage_k-1) for k = 1 to 6. Its instances are listed below.

| Instance | Cell | Inputs | Output |
|---|---|---|---|
| Xdelay1 to Xdelay6 | sky130_fd_sc_hd__dlymetal6s4s_1 | CLK, then stage1 to stage5 | delayed1 to delayed6 |
| Xor1 to Xor5 | sky130_fd_sc_hd__or2_1 | A = delayedk, B = CLK | stage1 to stage5 |
| Xnor6 | sky130_fd_sc_hd__nor2_4 | A = delayed6, B = CLK | either6 |
| Xinv6 | sky130_fd_sc_hd__inv_4 | either6 | stage6 |
| Xclkinv | ocftl_clkinv_2 | stage6 | CLKB |

## 2 Timing

The figures below come from `signoff run signoff/ocftl.toml` on the extracted cells (the window and levels benches), with CLK edges of 50 ps; a slower CLK edge lengthens the overlap. The kit's delay cells are simulated from their extracted layouts there. Their schematic netlists have no wire capacitance and give windows about a third shorter, so figures from `--schematic` runs must not be used for the window.

| Figure | tt_025C_1v80 | ss_100C_1v60 | Limit |
|---|---|---|---|
| Window W | 1968 ps | 3319 ps | |
| Slowest C-Q rise of any EE-FTL stage at its max_capacitance | 1015 ps | 1012 ps | |
| Window margin over the C-Q rise | 94.0% | 228.1% | at least 25% |
| CLK and CLKB both high at the start of reset | 70 ps | 106 ps | at most 150 ps |
| Window after a 0.35 ns reset, against a long reset | 100.0% | 100.0% | at least 95% |
| Routed chain: window, CLK fall to CLKB rise at the cells | 2124 ps | 3577 ps | |
| Routed chain: last stage edge after the CLK fall | 1102 ps | 1615 ps | |
| Routed chain: window margin over the last stage edge | 92.7% | 121.5% | at least 25% |

The figures are from the signoff run of `make check` on 2026-12-21 on the four-stage driver, with the Liberty that the characteriser made from its windows. The window bench raises ocftl_inv_1, ocftl_carryb_1 and ocftl_sumb_1 from reset, each in the data state whose C-Q rise is the slowest at max_capacitance in the characterisation and loaded with its max_capacitance in the Liberty of the corner (doc/characterisation.md, section 4), and both inner nodes of ocftl_fa_1, ocftl_fa_2 and ocftl_ha_1 with every input low and COUT and SUM at their max_capacitance. The C-Q rise of the table is the slowest of these, at vdd/2 from window.dat of the run: ocftl_sumb_1 at 27 fF sets it at both corners (1015 ps at tt, 1012 ps at ss, at 18 fF), with ocftl_inv_1 at 980 and 967 ps and ocftl_carryb_1 at 987 and 979 ps; the inner nodes of the adders rise within 183 to 277 ps at tt and 240 to 374 ps at ss. Every EE-FTL max_capacitance is now set by max_transition, so the window margin over the C-Q rise is well above the 1.30 that the characteriser keeps.

The routed chain is the chain20_routed bench: the 20 ocftl_inv_1 of chain20 on ocftl_window_driver, with each stage output, the chain's CLKB and the driver's inner nets loaded by their total capacitance in the SPEF of the routed ocftl_rows (wire and coupling, lumped to ground; 0.23 to 1.81 fF on a stage output and 16.6 fF on CLKB in the block of make blocks of 2026-12-21), CLK from a sky130_fd_sc_hd__clkbuf_4 on the block's 8 ns clock with 1 ns resets, the input from a kit inverter, stage 20 into a sky130_fd_sc_hd__dfxtp_1, and the input 0, 1 and 0 in three evaluates. python/ocftl/chainwiring.py writes it from the SPEF (`make chain-bench`), and a test keeps the committed deck equal to the block of make blocks. The margin is that of each evaluate's window over its own last stage edge, the least of the three. In its 30 mismatch samples at tt every stage was right, with margins of 74.6 to 134.9% (windows of 2084 to 2164 ps, last edges 904 to 1209 ps); and `signoff sim signoff/ocftl.toml chain20_routed --corner ss_100C_1v60 --samples 30` of the same day found every stage right in its 30 samples at ss, with margins of 98.9 to 188.2% (windows of 3497 to 3660 ps, last edges 1240 to 1789 ps). The route decides the margin: an earlier route of the same netlist, before the Liberty took the history after a C-Q rise (doc/characterisation.md, section 3), had 0.24 to 2.88 fF on a stage output and 18.7 fF on CLKB, and its last stage edge came 1404 ps after the CLK fall at tt and 2073 ps at ss, margins of 51.4% and 72.7%, and 45.0 to 57.3% over the 30 samples at tt.

The 16-bit adder of the rca16 bench needs a longer window than ocftl_window_driver gives. Its least passing window was found by sweeping the window of the rca16 deck on the extracted ocftl_carryb_1 and ocftl_sumb_1, first with an ideal CLKB with 50 ps edges and then with CLKB made by the last stage of the driver (nor2_4, inv_4 and ocftl_clkinv_2) from an ideal CLKD. The window is CLK falling to CLKB rising, both through vdd/2, and the sweep steps were 0.05 to 0.25 ns. The results are listed below.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| Least passing window, ideal CLKB | 2.05 ns (2.00 ns gives 1 error) | 2.80 ns (2.75 ns gives 1 error) |
| Least passing window, CLKB from the driver's last stage | 1.95 ns (1.85 ns gives 2 errors) | 2.67 ns (2.52 ns gives 2 errors) |
| Window of ocftl_adder_window_driver in the rca16 bench | 2.98 ns | 5.05 ns |
| Driver window over the least passing one, ideal CLKB | 1.45 | 1.80 |
| Driver window over the least passing one, driver's last stage | 1.53 | 1.89 |

The driver must give at least 1.25 times the least passing window at both corners, the margin of the window bench. Its kit delay cells slow down more from tt to ss than the adder does, so tt sets the number of stages. Five stages gave 2.51 ns at tt in a trial deck run by `signoff sim` on extracted kit cells, with 32 ocftl_inv_1 on CLKB instead of the adder, which is only 1.22 times the least passing window with an ideal CLKB, so the driver has six. The driver windows come from `signoff sim` of the rca16 bench without `--schematic`, with extracted kit cells. The sweeps ran the same deck in ngspice with a 20 ps step. The overlap of CLK and CLKB at the start of reset comes from the last stage alone, which ocftl_adder_window_driver shares with ocftl_window_driver, and the trial deck read 69 ps at tt and 107 ps at ss.

## 3 Minimum CLK high time

The window keeps its full length only if CLKD has risen before CLK falls again. With CLK edges of 50 ps and a reset of 0.33 ns the window at ss shrinks to 7% of its length, because the last delay cell, which drives the nor2_4, has not risen when CLK falls and CLKB pulses high at the start of evaluate. With 0.34 ns it is back at full length, and at tt a reset of 0.25 ns keeps it (`signoff sim` of the window bench with the later resets of CLK_SHORT set to each length, 2026-12-21). The minimum CLK high time of the window driver is therefore 0.35 ns, 10 ps above the shortest reset that kept the window at ss, and the chain20 and window benches run their later resets at exactly this value. The limit is the driver's, not a stage's, so the Liberty does not carry it as min_pulse_width_high and the datasheets state it. A stage output also needs CLK high for at least its reset arc at its load, which at max_capacitance at ss is longer than 0.35 ns (README, section 1).

## 4 Benches

Every bench includes the driver and puts the cells under test on their own supply. CLK is a PULSE source with 50 ps edges, through a sky130_fd_sc_hd__clkbuf_4 in chain20_routed, and every evaluate lasts 5 ns (7 ns in chain20_routed and rca16), longer than the window at ss. Each deck writes its waveforms with wrdata, and the post-processing of the sign-off configuration (python/ocftl/benchpost.py) prints the figures. The figures of the signoff run of section 2 are listed below.

| Bench | Figure | Measures | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|---|
| chain20 | even_errors | Even stages of a 20-stage ocftl_inv_1 chain outside 20% of the right rail when CLK starts to rise, input 0 then input 1 | 0 | 0 |
| chain20 | stage_errors | All stages, counted as above | 0 | 0 |
| chain20 | level_margin_mv | Least distance of any stage inside its band | 352 mV | 313 mV |
| chain20_routed | stage_errors | All stages of the chain with the routed wiring, counted as in chain20, input 0, 1 and 0 | 0 | 0 |
| chain20_routed | margin_pct | Least margin of an evaluate's window over its last stage edge | 92.7% | 121.5% |
| levels | vol_mv_inv_1 | Highest Y of a stage with A = 1, from the settling of its last input until CLKB rises | 82 mV | 92 mV |
| levels | swing_pct_inv_1 | Lowest Y of a stage with A = 0 from 0.5 ns after CLKB rises until reset | 100% | 100% |
| levels | swing_pct_clkinv_2 | Lowest CLKB over the same interval | 99.4% | 97.1% |
| contention | late_ua_inv_1 | Supply current of a stage with A = 1, 0.5 ns after CLKB rises through vdd/2 | 0.0094 uA | 0.0056 uA |

A stage left between the rails counts as an error in chain20. An input counts as settled once it is within 10% of vdd of its final rail. The high levels are judged from the same moment as the late current, 0.5 ns after CLKB crosses vdd/2, because with 20 stages on CLKB the last part of the CLKB edge is slow at ss. The 30 mismatch samples of chain20 at tt had no wrong stage, with level_margin_mv between 352.1 and 352.3 mV.

The adder cells in the levels and contention benches are listed below with the figures of the same signoff run, on the extracted cells. Each of the two stages of ocftl_fa_1 is probed at its inner net, COUT_N or SUM_N, and swing_pct_fa_1 is the lower of the two evaluated highs.

| Bench | Figure | Measures | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|---|
| levels | vol_mv_carryb_1 | Higher of COUT_N with A = B = 1, C = 0 (two nfets in series) and with A = B = C = 1 | 159 mV | 181 mV |
| levels | vol_mv_sumb_1 | Higher of SUM_N with A = B = C = 1 (three nfets in series) and with A = 1, B = C = 0, K_N from a carry stage with the same inputs in both | 160 mV | 186 mV |
| levels | vol_mv_fa_1_carry | Higher of COUT_N with A = B = 1, CIN = 0 and with A = B = CIN = 1 | 194 mV | 216 mV |
| levels | vol_mv_fa_1_sum | Higher of SUM_N with A = B = CIN = 1 and with A = 1, B = CIN = 0 | 172 mV | 187 mV |
| levels | swing_pct_carryb_1 | Lowest COUT_N with A = 1, B = C = 0 from 0.5 ns after CLKB rises until reset | 99.99% | 99.99% |
| levels | swing_pct_sumb_1 | Lowest SUM_N with A = B = 1, C = 0 over the same interval | 99.97% | 99.97% |
| levels | swing_pct_fa_1 | Lower of COUT_N with A = 1, B = CIN = 0 and SUM_N with A = B = 1, CIN = 0 | 99.98% | 99.97% |
| contention | late_ua_carryb_1 | Supply current of ocftl_carryb_1 with A = B = C = 1, 0.5 ns after CLKB rises | 0.014 uA | 0.0075 uA |
| contention | late_ua_sumb_1 | Supply current of ocftl_sumb_1 with A = B = C = 1 and K_N = 0 | 0.0036 uA | 0.010 uA |
| contention | late_ua_fa_1 | Supply current of ocftl_fa_1 with A = B = CIN = 1, both stages contended | 0.0013 uA | 0.047 uA |
| levels | vol_mv_fa_2 | Highest of COUT_N and SUM_N of ocftl_fa_2 in the states of vol_mv_fa_1_carry and vol_mv_fa_1_sum | 195 mV | 217 mV |
| levels | swing_pct_fa_2 | Lower of COUT_N with A = 1, B = CIN = 0 and SUM_N with A = B = 1, CIN = 0 | 99.98% | 99.97% |
| levels | vol_mv_ha_1 | Higher of K_N with A = B = 1 (two nfets in series) and SUM_N with A = 1, B = 0 | 115 mV | 129 mV |
| levels | swing_pct_ha_1 | Lower of K_N with A = 1, B = 0 and SUM_N with A = B = 1 | 99.99% | 99.99% |
| contention | late_ua_fa_2 | Supply current of ocftl_fa_2 with A = B = CIN = 1, both stages contended | 0.0020 uA | 0.0047 uA |
| contention | late_ua_ha_1 | Larger supply current of ocftl_ha_1 with A = B = 1 (carry stage contended) and with A = 1, B = 0 (sum stage contended) | 0.021 uA | 0.070 uA |

The adder cells of the levels bench hang on a second driver of their own, so the CLKB of ocftl_inv_1 and ocftl_clkinv_2 carries the same load as before. The cells of release 2 hang on a third driver, so that the release 1 adders keep their CLKB load. With all of them on the second driver, that CLKB rose later and vol_mv_fa_1_carry read 179 mV at tt against 194 mV. In the contention bench every cell has its own driver, and a 0 V source between VDUT and each cell measures that cell's current.

The sum stage with A = 1 and B = C = 0 first rises while its K_N is still low (OCFTL adder cells: design review, finding 7), and falls once K_N rises. VOL counts from the moment K_N has settled, and SUM_N must by then have fallen close to its ratioed level. With a sum pull-up (T1 and T3) of 0.65 um, as in the other stages, SUM_N was still falling at that moment and read 386 mV at ss on the extracted cells, against the 300 mV limit. The sum stages of ocftl_sumb_1 and ocftl_fa_1 therefore have T1 and T3 of 0.42 um. Their glitch is lower and ends sooner, their contention current is a third lower, and their max_capacitance is smaller (27 fF at tt for ocftl_sumb_1 against 43 fF for the carry stage of ocftl_carryb_1).

The rca16 bench is the alternating adder of the architecture, section 1.5, built from ocftl_carryb_1 and ocftl_sumb_1 on ocftl_adder_window_driver, with each sum output and the carry out loaded by 1.7 fF, the D pin of sky130_fd_sc_hd__dfxtp_1. The operands change 0.3 ns into each 1 ns reset, from PWL sources with 50 ps edges, and the evaluate lasts 7 ns. The vectors are listed below. The last six come from Python's random.Random(1). The deck starts with one more evaluate, which holds the last add's vector and is not counted, so that every add, the first too, has its whole cycle: the reset that moves the adder from the add before, and its own evaluate. Without it the first add began at the operating point, and its energy left out its reset (the window driver's supply read 503 fJ for that add at tt, against 850 to 867 fJ for the others). The adder cells' CLK pins hang on a net of their own behind a 0 V source, which meters the CLK source's charge into the cells apart from the driver's input.

| Adds | A | B | CIN | Case |
|---|---|---|---|---|
| 0, 1 | 0xFFFF | 0x0000 | 0, 1 | Every bit propagates |
| 2, 3 | 0x0000 | 0xFFFF | 0, 1 | Every bit propagates, operands swapped |
| 4, 5 | 0xFFFF | 0xFFFF | 0, 1 | Every bit generates |
| 6, 7 | 0x0000 | 0x0000 | 0, 1 | Every bit kills |
| 8 | 0x0001 | 0xFFFF | 0 | Bit 0 generates, the rest propagate |
| 9 | 0xFFFE | 0x0000 | 1 | Bit 0 kills, the rest propagate |
| 10 to 15 | 0x2265, 0xCD61, 0x414C, 0xC2CE, 0xA6CE, 0x35BF | 0x91B7, 0xC386, 0x1E2F, 0x7311, 0x612E, 0x1807 | 1, 0, 0, 0, 1, 0 | Pseudo-random |

The figures of the rca16 bench below come from the signoff run of `make check` on 2026-12-20 on the tree of commit c9c9a56, on the extracted cells with a 10 ps step. The clock part of an add is the window driver's supply over the add's cycle and the CLK source's charge in the reset before it, from the start of the CLK rise to the start of the next fall, times vdd: what a CMOS clock driver would draw from its supply, since while CLK is low its pull-down holds it and takes nothing from the supply.

| Figure | Measures | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| errors | Sum and carry outputs of the 16 bits outside 20% of the right rail when CLK starts to rise, over the 16 adds | 0 | 0 |
| energy_fj | Energy per add of the adder cells and their clock, mean of the 16 adds: the sum of energy_cells_fj, energy_driver_fj, energy_clk_cells_fj and energy_clk_driver_fj | 5299 fJ | 5018 fJ |
| energy_worst_fj | The same for the add that draws the most | 5561 fJ | 5291 fJ |
| energy_cells_fj | Energy drawn from the adder's own supply per add, from one CLK rise to the next, mean of the 16 adds | 4155 fJ | 4113 fJ |
| energy_cells_worst_fj | The same for the add that draws the most | 4409 fJ | 4378 fJ |
| energy_driver_fj | Energy drawn from the window driver's supply per add | 858 fJ | 690 fJ |
| energy_clk_cells_fj | The CLK source's energy into the CLK pins of the 32 adder cells per add | 224 fJ | 168 fJ |
| energy_clk_driver_fj | The CLK source's energy into the driver's CLK input per add | 61 fJ | 47 fJ |
| window_ps | Least window of the 16 adds | 2979 ps | 5046 ps |

Before the clock was counted, energy_fj was the adder's supply alone and the first add had no reset before it: 4143 fJ at tt and 4101 fJ at ss in the signoff run of the .ci/run of 2026-12-20 on a clean clone of commit ea952a7.

The stretch row of 1220 fJ per add is missed by a factor of 4.3 at tt (3.4 for the adder cells alone). The least passing windows of section 2 were found with the sum pull-up of 0.65 um. Just below the least passing window with an ideal CLKB the one wrong bit was S15 of add 9, whose bit 0 kills and whose other bits propagate, left between the rails at both corners. The post-processing refuses a run without a full propagate at each carry in.

The adder cells' energy per add (then energy_fj, 4143 fJ, now energy_cells_fj, 4155 fJ) was compared at tt with two hand values at the bench's window of 2.98 ns. The exploration's 89 fC plus 930 fC per ns (design review, finding 9), with 0.84 um pull-ups, gives 2860 fC, or 5150 fJ at 1.8 V, 24% above the bench. On average 7.8 carry stages and 8.7 sum stages of the 32 end an add low and stay in contention until CLKB rises. The characteriser's contention states give 37 to 40 uA for a carry stage and 23 to 25 uA for a sum stage at tt, so those stages draw about 290 uA and 210 uA, 1.50 pC over the window, or 2700 fJ. Charging the 15.5 high outputs, at about 5 fF each, adds 250 fJ, for about 2950 fJ in all, 29% below the bench. The count takes only the stages that end low, while the ripple also holds some stages in contention for part of the window before the carry reaches them, so it is a lower bound. tests/test_crosscheck.py compares the post-processing's integral with ngspice's own on a two-bit deck, within 2%.

The clock part (energy_fj less energy_cells_fj, 1143 fJ at tt and 905 fJ at ss in the signoff run above) is compared in tests/test_rca16_clock.py, at tt and ss, with a hand value: vdd squared times the Liberty's CLK and CLKB rise capacitances of the 32 cells, plus the driver's own load, which a second run of the driver alone on the same CLK gives. The test runs a copy of the deck with the first two adds and the kit's netlists of the driver's cells from libs.ref, which have no parasitics, so its driver figures and window lie below the bench's (a window of 1958 ps at tt). In its run of 2026-12-20 on commit c9c9a56 the clock part read 858 fJ at tt against a hand value of 925 fJ (0.93: 203 fJ for CLK, 226 fJ for CLKB and 496 fJ for the driver alone), and 670 fJ against 727 fJ at ss (0.92). The CLK part alone read 1.10 times its hand value at both corners, and the driver's supply and input 0.88 and 0.87 times theirs. The Liberty's CLKB capacitance is the largest of the pin's legal states (2.23 fF for ocftl_carryb_1 at tt), while in these adds the pins draw less: a one-off run of the first four adds at tt with a 0 V source between the driver and the adder's CLKB pins, not kept, read 71 fC into the 32 pins on each CLKB rise, 1.23 fF a cell. The test's bounds therefore sit below 1 for the driver and the whole, and each fails a factor of 2 either way.

The contention bench has no CLKB load beyond the stage under test and its load, because with the 20-stage net the stage was still returning charge to its supply 0.5 ns after CLKB. The figure is the magnitude of the current. With T2's gate tied to VPWR (the planted fault t2_gate_cut) the fault run of signoff run read 49.9 uA at tt and 34.0 uA at ss, so the row fails. With the gate tied to VGND (t2_gate_ground) T2 is always on, X follows CLKB and the current still stops (0.0115 uA at tt, 0.0025 uA at ss in the fault run of make check of 2026-12-21), so that variant is a listed miss.

## 5 Checks of the measurements

The measures of benchpost.py are tested on made-up waveforms in tests/test_benchpost.py and tests/test_waves.py. tests/test_crosscheck.py runs the levels and window decks in ngspice on the extracted cells and the kit's schematic netlists. It compares VOL with the settled contention level of a second simulation on ideal clocks, and the window, C-Q rise and overlap with ngspice's own measures on the same run.
