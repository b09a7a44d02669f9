<!--
---------------------------------------------------------------------------
window_driver.md  CLKB window driver and the sign-off benches
---------------------------------------------------------------------------
-->

# Window driver and benches

## 1 Design

The window driver makes CLKB from CLK for a net of EE-FTL stages. It computes CLKB = !(CLK | CLKD), so CLKB rises a window W after CLK falls and falls a few gates after CLK rises (OCFTL adder cells: architecture, sections 1.2 and 1.3). The delay is built from kit cells ahead of ocftl_clkinv_2, in two stages:

    stage_0 = CLK
    stage_k = CLK | delay(stage_k-1)    k = 1, 2
    CLKB    = ocftl_clkinv_2(stage_2)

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
| Xdelay1 | sky130_fd_sc_hd__dlymetal6s4s_1 | CLK | delayed1 |
| Xor1 | sky130_fd_sc_hd__or2_1 | A = delayed1, B = CLK | stage1 |
| Xdelay2 | sky130_fd_sc_hd__dlymetal6s4s_1 | stage1 | delayed2 |
| Xnor2 | sky130_fd_sc_hd__nor2_4 | A = delayed2, B = CLK | either2 |
| Xinv2 | sky130_fd_sc_hd__inv_4 | either2 | stage2 |
| Xclkinv | ocftl_clkinv_2 | stage2 | CLKB |

The dlymetal6s cells rise much faster than they fall, so the window adds up their slow falls while the reset can stay short. The last OR is a nor2_4 and an inv_4, because the small inner NOR of an or2 (or2_4 included) made CLK to CLKB at the start of reset 156 ps at ss, above the 150 ps limit. In a routed block every instance of the driver must be set_dont_touch before global placement.

## 2 Timing

The figures below come from `signoff run signoff/ocftl.toml` on the extracted cells (the window and levels benches), with CLK edges of 50 ps. The kit's delay cells are simulated from their extracted layouts there. Their schematic netlists have no wire capacitance and give windows about a third shorter, so figures from `--schematic` runs must not be used for the window.

| Figure | tt_025C_1v80 | ss_100C_1v60 | Limit |
|---|---|---|---|
| Window W | 971 ps | 1611 ps | |
| C-Q rise of ocftl_inv_1 at max_capacitance (33.5 fF at tt, 38.5 fF at ss) | 742 ps | 1082 ps | |
| Window margin over the C-Q rise | 30.9% | 48.8% | at least 25% |
| CLK and CLKB both high at the start of reset | 70 ps | 106 ps | at most 150 ps |
| Window after a 0.35 ns reset, against a long reset | 100.0% | 100.0% | at least 95% |

The load of the C-Q rise is max_capacitance of ocftl_inv_1 in the Liberty of the corner, which the characteriser sets from the window (doc/characterisation.md, section 4). The window figures of this table are from the signoff run of 2026-12-20 with that load, and `signoff sim signoff/ocftl.toml window` printed the same window and C-Q figures at each corner that day. The 16-bit adder needs a window of about 2 ns at tt and 3 ns at ss (architecture, section 1.5), so it will need a longer driver of the same form.

## 3 Minimum CLK high time

The window keeps its full length only if CLKD has risen before CLK falls again. With a reset of 0.25 ns the window at ss shrinks to 14% of its length, because CLKB pulses high at the start of evaluate. With 0.30 ns it is back at full length. The minimum CLK high time of the library is therefore 0.35 ns, and the chain20 and window benches run their later resets at exactly this value. The limit is the driver's, not a stage's, so the Liberty does not carry it as min_pulse_width_high and the datasheets state it.

## 4 Benches

Every bench includes the driver and puts the cells under test on their own supply. CLK is a PULSE source with 50 ps edges. Each deck writes its waveforms with wrdata, and the post-processing of the sign-off configuration (python/ocftl/benchpost.py) prints the figures. The figures of the same run are listed below.

| Bench | Figure | Measures | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|---|
| chain20 | even_errors | Even stages of a 20-stage ocftl_inv_1 chain outside 20% of the right rail when CLK starts to rise, input 0 then input 1 | 0 | 0 |
| chain20 | stage_errors | All stages, counted as above | 0 | 0 |
| chain20 | level_margin_mv | Least distance of any stage inside its band | 352 mV | 313 mV |
| levels | vol_mv_inv_1 | Highest Y of a stage with A = 1, from the settling of its last input until CLKB rises | 82 mV | 92 mV |
| levels | swing_pct_inv_1 | Lowest Y of a stage with A = 0 from 0.5 ns after CLKB rises until reset | 100% | 100% |
| levels | swing_pct_clkinv_2 | Lowest CLKB over the same interval | 99.4% | 97.1% |
| contention | late_ua_inv_1 | Supply current of a stage with A = 1, 0.5 ns after CLKB rises through vdd/2 | 0.0053 uA | 0.0076 uA |

A stage left between the rails counts as an error in chain20. An input counts as settled once it is within 10% of vdd of its final rail. The high levels are judged from the same moment as the late current, 0.5 ns after CLKB crosses vdd/2, because with 20 stages on CLKB the last part of the CLKB edge is slow at ss. The 30 mismatch samples of chain20 at tt had no wrong stage, with level_margin_mv between 352.1 and 352.4 mV.

The contention bench has no CLKB load beyond the stage under test and its load, because with the 20-stage net the stage was still returning charge to its supply 0.5 ns after CLKB. The figure is the magnitude of the current. With T2's gate tied to VPWR (the planted fault t2_gate_cut) the fault run of signoff run read 49.9 uA at tt and 34.0 uA at ss, so the row fails. With the gate tied to VGND (t2_gate_ground) T2 is always on, X follows CLKB and the current still stops (0.00057 uA at tt, 0.0054 uA at ss), so that variant is a listed miss.

## 5 Checks of the measurements

The measures of benchpost.py are tested on made-up waveforms in tests/test_benchpost.py and tests/test_waves.py. tests/test_crosscheck.py runs the levels and window decks in ngspice on the extracted cells and the kit's schematic netlists. It compares VOL with the settled contention level of a second simulation on ideal clocks, and the window, C-Q rise and overlap with ngspice's own measures on the same run.
