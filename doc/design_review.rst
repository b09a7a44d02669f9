..
   ---------------------------------------------------------------------------
   design_review.rst  review findings and the runs that cover them
   ---------------------------------------------------------------------------

Design review findings
======================

1 Findings of the first review
------------------------------

The plan of the library was reviewed once before any design work (Design review of the architecture, sections 1 to 10). The table below gives each finding with its failing case, its severity and its fix, and names the test or run that covers it in this repository. A finding whose part is not built yet names the open item of signoff/pending that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 16-bit alternating adder ripples through "input falls, output rises" edges inside the window, which a Liberty with only the rising-input D-Q arc does not time.
     - high
     - An A-fall to Y-rise arc with when "!CLK & !CLKB" on every EE-FTL data pin.
     - The window arc (when "!CLK&!CLKB") on every data pin of ocftl_inv_1, ocftl_carryb_1, ocftl_sumb_1 (K_N included) and ocftl_fa_1 in the Liberty at tt and ss, compared with ngspice by signoff's arcs check, and tests/test_sta.py (a three-stage chain in OpenSTA times C-Q, D-Q and the window arc on one path). The block part (doc/blocks.md): OpenSTA on the routed rca16_ocftl (make blocks, block/sta.tcl) gives 3.439 ns from the CLK fall to the last sum at tt and 4.703 ns at ss, 1.59 times the settle time that the rca16 bench measures on the extracted cells (2.168 and 2.959 ns, reports/rca16_compare.md), outside the 20%; ocftl-project:block:rca16_sta_delay holds the miss. The copy with a two-stage driver (a 1.073 ns window by STA at tt) reports -1.920 ns of window slack at tt and -1.575 ns at ss, which tests/test_blocks.py checks (make blocks of 2026-12-21).
   * - 2
     - A delay line ahead of an inverter keeps CLKB high for the whole window at the start of reset, so CLKB fights T4 through T2 (74 uA per stage at tt).
     - high
     - CLKB = !(CLK | CLKD), so CLKB falls one gate after CLK rises. Row clock_overlap (window.overlap_ps at most 150 ps).
     - The window bench (overlap_ps, row clock_overlap: 70 ps at tt, 106 ps at ss) and the chain20 bench on the real driver, at tt and ss, in signoff run.
   * - 3
     - ORFS's remove_buffers deletes the window delay cells during global placement.
     - high
     - set_dont_touch on the window driver, the adder cells and the carry nets before global placement.
     - block/hooks/keep.tcl sets dont_touch before the floorplan on every window driver, EE-FTL cell, adder bit and the nets they drive, and python/ocftl/blockcheck.py finds every one of them in 6_final.v of rca16_ocftl, rca16_hd and ocftl_rows in make blocks and in tests/test_blocks.py (tests/test_blockcheck.py plants a removed and a resized delay cell). STA's CLK-fall to CLKB-rise delay of the routed rca16_ocftl is 3.126 ns at tt and 6.544 ns at ss, against least passing windows of 2.05 and 2.80 ns (tests/test_blocks.py).
   * - 4
     - OpenSTA pairs the window setup check with the next cycle's CLKB rise, so any window passes.
     - high
     - A zero-cycle multicycle path on the pins checked against CLKB in every block SDC.
     - A setup_rising constraint against CLKB on every data pin of the EE-FTL cells, and tests/test_char_crosscheck.py (a falling A of ocftl_inv_1) and tests/test_adder_crosscheck.py (a rising A of ocftl_fa_1) check one entry each by a second simulation (signoff lists them as not simulated under the configured legal and precharge). Each block SDC sets the zero-cycle multicycle path from the falling edge of clk on every EE-FTL data pin (doc/blocks.md, section 3), and the copy of rca16_ocftl with the two-stage driver reports negative window slack at tt and ss (tests/test_blocks.py). The routed block itself reports -0.361 ns at tt, where the bench passes, and +1.794 ns at ss; ocftl-project:block:rca16_window_slack_tt holds the tt miss.
   * - 5
     - The ratioed low of ocftl_sumb_1 (199 mV at tt, 236 mV at ss 100 C) lies outside the 10% band of signoff's logic check.
     - medium
     - Every EE-FTL output declares signoff's levels key with its stated VOL and swing.
     - ocftl_inv_1, ocftl_carryb_1 and ocftl_sumb_1 declare levels with VOL at most 0.3 V and a high of at least 80% of vdd in signoff/ocftl.toml, and signoff's logic check passes on every cell at tt and ss in signoff run. The outputs of ocftl_fa_1 come from static inverters and declare none.
   * - 6
     - A cut T2 gate is caught by late_current_inv_1 only if the cut gate ends up high.
     - medium
     - The planted fault ties T2's gate to VPWR in schematic and layout. The grounded variant is a listed miss.
     - The [[fault]] t2_gate_cut, which fails spec:late_current_inv_1 in signoff run (49.9 uA at tt, 34.0 uA at ss), and the [[fault]] t2_gate_ground, a listed miss in signoff/pending (0.0115 uA at tt, 0.0025 uA at ss in make check of 2026-12-21).
   * - 7
     - A sum stage pre-evaluates high before K_N turns its branch on, so a VOL taken over the whole window fails on every such vector.
     - medium
     - VOL is the highest output from the moment the last input has settled (past 90%) until CLKB rises.
     - tests/test_benchpost.py on sum-stage waveforms recorded from the levels bench (tests/cases/levels_sumb_glitch_*.dat, K_N from a real carry stage): the whole-window peak fails 300 mV and the VOL from K_N's settling passes. With a sum pull-up of 0.65 um that VOL still read 386 mV at ss on the extracted cells, because SUM_N was still falling when K_N settled, so the sum stages of ocftl_sumb_1 and ocftl_fa_1 have T1 and T3 of 0.42 um. The schematic recording of the old sizing at ss stays in as a listed miss. The levels bench at tt and ss gives vol_sumb_1 and vol_fa_1_sum in signoff run.
   * - 8
     - ocftl_fa_1 cannot meet the kit's fa_1 area with one row of nfets (at least 9.46 um, 21 sites).
     - high
     - Goals from the one-row bound plus a site, with the kit areas as stretch rows.
     - python/ocftl/bound.py computes the bound from each schematic, and tests/test_bound.py checks it against the hand sum for ocftl_fa_1 (9.46 um, 21 sites) and against the locked goals; reports/cell_area.md lists each cell's width against it. ocftl_fa_1 was 30.029 um2 (24 sites), two sites over its goal of 22, while each stage kept the core of ocftl_inv_1. The sum stage is now drawn on the template's compact stage core (sum_stage), which puts the first pull-down gate 0.045 um beyond the contacted pitch from T6, and ocftl_fa_1 is 22 sites (27.526 um2, make bound, reports/cell_area.md) and ocftl_sumb_1 10 sites (12.512 um2); ocftl_carryb_1 (10 sites) keeps the old core, which its 0.65 um pull-ups need. signoff's goals group passed ocftl_fa_1.area_um2 at 27.526 um2 (at most 27.526) in the signoff run of 2026-12-21, and the routed ocftl_rows of make blocks that day placed and routed the cell. Of release 2, ocftl_fa_2 is 24 sites (30.029 um2, one-row bound 22 sites) and ocftl_ha_1 16 sites (20.019 um2, bound 14 sites), both at their locked goals, with the kit's fa_2 (22.522 um2) and ha_1 (12.512 um2) as stretch rows (reports/cell_area.md and the signoff run of 2026-12-21).
   * - 9
     - The alternating adder draws about 3.51 pJ per add at a 2 ns window, against at most 1.22 pJ for the kit fa_1 adder.
     - medium
     - The rca16 bench prints energy_fj (stretch row at 1220 fJ), and the window-tap study comes before release 2.
     - The rca16 bench prints errors (row rca16_function, met at tt and ss), energy_fj with the clock counted (finding 15 of section 4) and energy_cells_fj, the adder cells' supply alone, which doc/window_driver.md, section 4, compares with the hand value of this finding and with a count of contended stages. The stretch row and ocftl-project:study:window_taps stay open.
   * - 10
     - The plan's CI steps add to 58 of 60 minutes.
     - medium
     - .ci/run prints the time of each step, and a step over its budget is made smaller first.
     - .ci/run prints each step's time. At commit c708b7b, with the five cells of release 1, a whole .ci/run on a clean clone took 17 min 15 s on the 8 cores of this machine: library 642 s, of which characterisation about 9.5 minutes (one ngspice process for each cell and corner, ocftl_fa_1 in three parts), and check 393 s, of which pytest 55 s on parallel workers and signoff run about 5 minutes. Characterisation is at its 10 minute budget. At commit bf656b8 the whole run took 16 min 27 s on 8 cores (library 575 s, check 411 s, pytest 63 s) and 47 min 44 s under taskset -c 0,1 (library 2195 s, check 669 s, pytest 137 s). On two cores characterisation takes about 36 minutes, and pytest goes past its 2 minute budget by 17 s. At commit 4b00975, after the characteriser was cut for two cores (finding 13), the whole run took 11 min 38 s on 8 cores (library 235 s, of which characterisation 163 s, and check 463 s, of which pytest 54 s) and 19 min 44 s under taskset -c 0,1 (library 517 s, of which characterisation 453 s, and check 667 s, of which pytest 88 s). At commit 34d966a, after every Liberty entry became the worst of every side state and phase, the whole run took 30 min 51 s under taskset -c 0,1 (library 888 s, of which characterisation 829 s, and check 963 s, of which pytest 304 s), over the 25 minute target of the two-core budget; ocftl-project:budget:ci_two_cores holds the miss. make corners ran on the other six cores during the first 8 minutes of that run. With the three routed blocks, the whole run of commit fce0f74 took 28 min 44 s on 8 cores (library 498 s, check 1227 s, of which the blocks about 13 minutes and pytest 109 s), and that of commit 1e7bc28, where make library runs the blocks beside the characterisation, took 31 min 21 s on six cores (taskset -c 2-7) and 47 min 45 s under taskset -c 0,1 (library 1850 s, of which the flow of ocftl_rows 1724 s, and check 1015 s, of which pytest 341 s), within the 60 minutes and over the 25 minute target. The run of commit 299361f under taskset -c 0,1 took 52 min 38 s (library 1991 s, check 1166 s, of which signoff's spec group 795 s against 593 s before), with a second .ci/run on cores 2 to 7 beside it in both cases; ocftl-project:budget:blocks holds the routing time of ocftl_rows. After the compact stage core (commit 761b534) the whole run took 22 min 50 s under taskset -c 0,1 (library 898 s, of which characterisation 866 s and the flow of ocftl_rows 630 s, and check 471 s, of which pytest 127 s and signoff's spec group 304 s) and 12 min 0 s on cores 2 to 7 beside it (library 463 s, of which the flow of ocftl_rows 428 s, and check 257 s). An earlier try of the same layouts, whose commits did not land, took 44 min 5 s and 24 min 28 s in the same way on the machine of that try, so the times of one tree differ by about two between machines of this workplace. With ocftl_fa_2 and ocftl_ha_1 (commit 4e45b6c) the whole run took 42 min 6 s under taskset -c 0,1 (library 1787 s, of which characterisation 1730 s and the flow of ocftl_rows 613 s, and check 740 s, of which pytest 195 s and signoff's spec group 449 s) and 18 min 15 s on cores 2 to 7 beside it (library 775 s, check 320 s), within the 60 minutes and over the 25 minute target.

2 Cases of the second review
----------------------------

The second review of the plan gave two cases, which were read against the design as built. Case 1 held for the plan. In a one-off run of chain20 on the schematic netlists, not kept in the repository, a driver whose OR gates were replaced by buffers left 17 stages wrong after a 0.15 ns reset at tt and at ss. The table below gives each case with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - A CLK high phase shorter than the window leaves the previous low phase in CLKD, so CLKB rises at the start of evaluate and freezes every output low.
     - CLK is ORed into every stage of the window delay, so CLKD rises one gate after CLK. The remaining minimum high time is about one stage delay.
     - The project row window_after_short_reset (window.short_window_pct at least 95%) and chain20, whose second reset lasts the minimum high time of 0.35 ns. The limit belongs to the window driver, since a stage alone resets in well under 0.35 ns, so it is stated in the datasheets and the README rather than as min_pulse_width_high in the Liberty, where signoff's arcs check would look for the stage to fail 30% short of it.
   * - 2
     - ocftl_fa_1 with A = 0, B = 1, C = 0 keeps SUM at 1 when A rises after CLKB, because K_N falls inside the cell where STA has no pin to check it.
     - A, B and CIN of ocftl_fa_1 get setup constraints to CLKB on both edges, and its input rule asks for inputs settled within the window.
     - The Liberty of ocftl_fa_1 has a rise_constraint and a fall_constraint of A, B and CIN against CLKB, which the characteriser derives from the cell's stages (doc/characterisation.md, section 1). tests/test_adder_crosscheck.py checks the rise_constraint of A at tt by a second simulation: SUM is right with A rising 10 ps ahead of it and wrong 30% short of it.

3 Faults found after the first cells
------------------------------------

A review of the landing of ocftl_inv_1 and ocftl_clkinv_2 found two faults, which were repaired before the characteriser. The table below gives each fault with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Fault
     - Fix
     - Covered by
   * - 1
     - On a new clone with an empty HOME, `make check` stopped at a missing pytest, because only .ci/run made the virtual environment.
     - .venv is a Makefile target built from requirements.txt, on which the tests, the hvtp.4 check, the rule generator and signoff run (through its bench post-processing) depend. .ci/run installs only system packages and then runs the README's `make library` and `make check`.
     - Every .ci/run, which starts from a clean clone with no .venv.
   * - 2
     - hvtp.4 (0.18 um from hvtp to a plain pfet gate) holds the template's band apart from the T1 and T3 gates, but neither signoff's DRC deck nor Magic's rules check it.
     - The project's one-rule check (layout/hvtp4.drc, python/ocftl/hvtp4.py) runs in `make check` on every cell alone and beside sky130_fd_sc_hd__inv_1 on four sides in both flips. The rule keeps a 'tool:' row in signoff/pending.
     - `make hvtp4` and tests/test_hvtp4.py (a band 0.175 um from the gates fails and one 0.18 um away passes, a kit cell beside a gate 0.175 um from the shared edge fails, the same counts as the kit's sky130A.lydrc with its FEOL section on).

4 Findings of the review of the changes after release 1
-------------------------------------------------------

The plan's section 11 was reviewed once (Design review of the architecture, findings 11 to 16). The table below gives each finding with its failing case, its severity and its fix, and names the test or run that covers it, or the open item of signoff/pending that will.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - OpenSTA takes CLK and CLKB as independent inputs, so a window state (CLK and CLKB both low) in a leakage group is charged two to three times its true share: a copy of the tt Liberty with ocftl_inv_1's contention state at 72 uW gave 24.0 uW in report_power where the true contention power was 7.2 uW.
     - high
     - The Liberty keeps leakage states for the reset and the hold only, the datasheets give the contention current of each window state, and the README tells how to add it to a block's power (the current of each contended stage times vdd times the window, once per cycle). Energy per add is taken from the benches.
     - tests/test_leakage_states.py reads the committed Liberty at tt and ss and fails on any leakage group of an EE-FTL cell that holds with CLK and CLKB low, with planted groups just inside and just outside the window and garbled files. The README's section 3 gives the way to add the contention. reports/rca16_compare.md, section 3, lists the flow's report_power of rca16_ocftl over one 8 ns cycle beside the bench's energy per add and states the difference.
   * - 12
     - The plain-FTL adder's single clocked pull-up over three series nfets sits at 363 mV at tt and 406 mV at ss on schematic devices, against the locked VOL row of 300 mV.
     - high
     - The pull-downs of ocftl_ftlfa_1 and ocftl_lpftlfa_1 are sized until VOL meets the row at ss on the extracted cell; the row is not changed.
     - Open: the cells are not drawn yet (ocftl-project:cells:ocftl_ftlfa_1 and ocftl_lpftlfa_1), and the levels rows ocftl:spec:vol_ftlfa_1 and vol_lpftlfa_1 stay in signoff/pending until they are.
   * - 13
     - Release 1 characterisation took about 36 minutes on two cores, and four adders of the size of ocftl_fa_1 would take it to 102 to 130 minutes, where batching grid points as instances of one transient gains only 1.06 times.
     - high
     - The method was measured and cut where the time goes (doc/characterisation.md, section 3.1): no fixed step cap, models cut to the devices used, setup searches from a guess to a 2 ps bracket, max_capacitance searched on its 0.5 fF grid, runs shared by probe and grid, charge meters for every charge and energy, and only the measured vectors written, in binary. The grid, the definitions, the corners and the Liberty's content stay as they were.
     - reports/characterisation_time.md (`make bench-char`): 7839 transients against 9924, 150 s on 8 cores and 6 min 19 s under taskset -c 0,1, 19 s over the 6 minute target, and 7 min 33 s within the .ci/run of commit 4b00975 under taskset -c 0,1 (the same transients with 19% more CPU that day), which ocftl-project:budget:characterisation_two_cores holds with the breakdown. The whole .ci/run took 19 min 44 s under taskset -c 0,1, within its 25 minute target. reports/characterisation_accuracy.md (`make char-accuracy`): every delay and slew entry of every cell at tt and ss within 1% or 1 ps of a reference run with a 2 ps step, every constraint within 5 ps and every energy, capacitance and leakage within 3% (energies also within 0.1 fJ). signoff's arcs check passes as before on the new Liberty. Commit a666ece then made every entry the worst of every side state and phase and checked max_capacitance against max_transition for every arc and input slew, which took the transients to 16317 and the time to 6 min 47 s on 8 cores and 15 min 6 s under taskset -c 0,1 (the report's sections 3 and 4); ocftl-project:budget:characterisation_two_cores holds the miss with its breakdown. With ocftl_fa_2 and ocftl_ha_1, the seven cells took 720 s on six cores (taskset -c 2-7) and 1730 s under taskset -c 0,1 within the .ci/run of commit 4e45b6c, beside the routed blocks in both (26918 transients at tt and ss, about 2790 s of ngspice CPU, against 16317 transients for the five cells).
   * - 14
     - With four evenly spaced window taps the mean contention time is 66% of the window, not half, and a first tap early enough to reach half would sit 0.4% over the C-Q rise at max_capacitance, which no bench checks: rca16 loads its outputs with 1.7 fF and the window bench times only ocftl_window_driver.
     - medium
     - No tap earlier than the library window, every tap timed on the window bench against the C-Q rise of the cells on it, and the hand value (t1 + tN)/2.
     - Open: the window-tap study is not built yet (ocftl-project:study:window_taps).
   * - 15
     - The rca16 bench integrated only the adder supply VADD, leaving out the CLK source's charge into the 32 adder cells and the window driver's supply, while the kit's adder it is compared with has no clock.
     - medium
     - energy_fj of every clocked adder counts the adder cells and their clock (VADD, the window driver's supply, and the CLK source's charge into the adder cells and the driver), with the cells-only figure energy_cells_fj beside it.
     - The rca16 bench (benches/gen_rca16.py, python/ocftl/benchpost.py) prints energy_fj, energy_cells_fj and each clock part, and doc/window_driver.md, section 4, gives the figures of the signoff run that made them. tests/test_rca16_clock.py compares the clock part at tt on a two-add copy of the deck with vdd squared times the Liberty's CLK and CLKB capacitances of the 32 cells plus a second run of the driver alone, and tests/test_benchpost.py checks the measure on made-up waveforms, a capacitor's C vdd squared included. The stretch row ocftl-project:stretch:rca16_energy gives the new figures.
   * - 16
     - TritonCTS takes every net that the clock reaches through a C-Q arc for a clock net, puts buffer trees on the carry nets and clones ocftl_clkinv_2 once for each EE-FTL cell.
     - high
     - CTS_ARGS with -clk_nets naming the root clock net only, set_dont_touch on the CLKB driver in a PRE_CTS_TCL hook, and a check of each routed block's final netlist against its own.
     - The recipe is in block/eeftl.mk, block/common.mk and block/hooks, which rca16_ocftl and ocftl_rows include (doc/blocks.md, section 2). python/ocftl/blockcheck.py compares each routed block's 6_final.v with its own netlist in make blocks, and tests/test_blockcheck.py plants a cloned ocftl_clkinv_2, a clock buffer on a carry net, a buffer on a sum net and a resized delay cell, each of which fails, while the block's own netlist passes. On its first run the check found four more ocftl_clkinv_2 in rca16_ocftl, the dummy loads clkload1 to clkload4 that CTS had taken from the library, so block/common.mk puts every ocftl_* cell in DONT_USE_CELLS. 6_final.v of rca16_ocftl now holds 16 ocftl_carryb_1, 16 ocftl_sumb_1, one ocftl_clkinv_2 and the 13 kit cells of the window driver, exactly those of its netlist.
   * - 17
     - Documents took the contention table for a window's current, CLK and CLKB as never both high, 0.35 ns as enough reset, and the unrouted adder's margin as the block's.
     - low
     - Corrected where stated.
     - Datasheets; README; doc/blocks.md; doc/window_driver.md.
   * - 18
     - With the wiring of the routed ocftl_rows the two-stage driver froze chain stages 19 and 20 wrong: its window ended before the chain's ripple.
     - high
     - ocftl_window_driver of four stages.
     - The chain20_routed bench and its three rows in signoff/ocftl.toml.
   * - 19
     - Window arcs of a stage that rose in its C-Q and was pulled low before its release ran up to 5.9% slower than the Liberty.
     - low
     - The characteriser takes that history among each entry's phases.
     - tests/test_cq_history.py.
