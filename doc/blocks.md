<!--
---------------------------------------------------------------------------
blocks.md  routed blocks of the library
---------------------------------------------------------------------------
-->

# Routed blocks

## 1 Blocks

Three blocks are placed and routed by OpenROAD-flow-scripts on the sky130hd platform, with the library added through ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS as the README tells a user to do. They are listed below.

| Block | Content | Purpose |
|---|---|---|
| rca16_ocftl | The 16-bit alternating adder of ocftl_carryb_1 and ocftl_sumb_1 on ocftl_adder_window_driver, a sky130_fd_sc_hd__dfxtp_1 on every port | Area and delay against the kit |
| rca16_hd | The same ports and flops with sixteen sky130_fd_sc_hd__fa_1, COUT to CIN | Kit reference |
| ocftl_rows | rca16_ocftl, the 20-stage ocftl_inv_1 chain and one bit each of ocftl_fa_1, ocftl_fa_2 and ocftl_ha_1 between input and output flops, the chain and the three bits on ocftl_window_driver | signoff's routed check, the hvtp.4 check of a block |

block/gen_netlist.py writes the gate netlist of each block, which enters the flow as SYNTH_NETLIST_FILES without synthesis. The odd bits of the alternating adder take their operands through a sky130_fd_sc_hd__inv_1 ahead of the input flop, and the even bits give SUM_N, which an inverter behind the output flop turns back into SUM. The window drivers are those of the benches (Window driver and benches, section 1), cell for cell. `make blocks` runs each flow in its own folder under build/block, one thread each and three at a time, then OpenSTA and the netlist check below, and `make library` runs it beside the characterisation. Every block shares block/common.mk (40% core utilisation, a placement density of 0.50, OR_SEED 1 and the first rows of the table below), and the blocks with EE-FTL cells add block/eeftl.mk. Every SDC gives an 8 ns clock high for 1 ns.

## 2 Flow settings

The flow must leave the window drivers and the EE-FTL cells as drawn. The settings below do that, each for the reason given.

| Setting | Reason |
|---|---|
| PRE_FLOORPLAN_TCL and POST_CTS_TCL: block/hooks/keep.tcl | dont_touch on every ocftl_* instance, the window drivers, the adder and chain bits (the kit fa_1 of rca16_hd too) and every net they drive, before the floorplan's and global placement's remove_buffers (design review, finding 3) |
| PRE_PDN_TCL: block/hooks/release.tcl, POST_PDN_TCL: keep.tcl | global_connect skips dont_touch instances (ODB-0383) and would leave them off VPWR and VGND |
| PRE_CTS_TCL: block/hooks/pre_cts.tcl | dont_touch lifted from the cells on the root clock net, which CTS must reconnect (ODB-0370), and kept on ocftl_clkinv_2, so that repair_clock_inverters does not clone it (finding 16) |
| CTS_ARGS = -clk_nets clk -sink_clustering_enable -repair_clock_nets | CTS builds a tree on the root net alone, not on the carry nets that the clock reaches through the C-Q arcs (finding 16) |
| SKIP_CTS_REPAIR_TIMING = 1 | the repair of the CTS step would run while the cells on the root net are unprotected |
| DONT_USE_CELLS = ocftl_* | CTS took ocftl_clkinv_2 for four dummy loads (clkload1 to clkload4), which the netlist check found |
| POST_GLOBAL_ROUTE_TCL: block/hooks/clock.tcl | ORFS's write_ref_sdc.tcl re-creates the clock from its period alone, so every later step timed a 50% duty; the hook restores the design SDC's clock |
| SKIP_INCREMENTAL_REPAIR = 1 (rca16_ocftl, ocftl_rows) | repair_timing after global routing stopped with ODB-0445 (no undo for a non-default rule) while working on the negative window slack of section 3, on nets that are all dont_touch |

## 3 Timing

The clock is high for the 1 ns reset and low for the evaluate. The input flops launch on the rising edge, so the operands settle during the reset, and the output flops capture on the next rising edge. Each block's SDC (block/NAME/constraint.sdc) makes the following exceptions.

| Exception | Reason |
|---|---|
| set_propagated_clock from the start | CLKB comes from clk through the window driver, and an ideal clock would give it no delay |
| set_disable_timing from B of every OR and NOR of a window driver | CLKB rises only when the last delay stage has fallen, but STA would take the early rise through the CLK input of each OR; with the arcs cut, CLKB rises through the delay chain alone, and its fall at the start of reset, which no check uses, is timed late |
| set_multicycle_path 0 -setup -fall_from clk to every EE-FTL data pin | the CLKB rise that ends a window comes from the CLK fall that starts it, and OpenSTA would pair the setup check with the next cycle's CLKB (finding 4) |

block/sta.tcl runs OpenSTA on the routed netlist with its SPEF, the block's own SDC and the Liberty of the kit and of the library at each corner, and python/ocftl/blocksta.py reads its report. The delay of rca16_ocftl runs from the CLK fall at its first EE-FTL stage to the last sum or carry at an output flop. The window is the CLK fall at that stage to the CLKB rise at the stage whose setup check is the worst. A copy of rca16_ocftl with a driver of two stages is timed before placement and must show negative window slack at both corners.

The adder keeps the six-stage ocftl_adder_window_driver of the rca16 bench. In the bench of the .ci/run of commit fce0f74 it gives a window of 2.979 ns at tt and 5.046 ns at ss, against a last sum or carry edge 2.166 and 2.958 ns after the CLK fall (settle_ps) and least passing windows of 2.05 and 2.80 ns (Window driver and benches, section 2). That is 1.45 and 1.80 times the least passing window on the extracted cells without routing, above the 1.25 of the window bench, so the driver was not lengthened. OpenSTA on the routed block of make blocks of 2026-12-21 gives a window of 3.054 ns at tt and 6.399 ns at ss, but it also times the carry 1.59 times slower than the bench, and its window setup slack is -0.748 ns at tt and +1.569 ns at ss (signoff/pending, ocftl-project:block:rca16_window_slack_tt and rca16_sta_delay); the setup of bit15_sum/K_N at tt, 0.603 ns, is taken at ocftl_sumb_1's max_capacitance of 27 fF. The hold of the output flops against the reset arc has 0.107 ns of slack at tt and 0.217 ns at ss.

## 4 Checks

python/ocftl/blockcheck.py compares 6_final.v with the block's own netlist. Every kept instance (the names of keep.tcl) must be there exactly once with its own cell, no other instance of an ocftl_* cell may appear, and every net that a kept cell drives must connect exactly the pins that it connects in the block's own netlist. A missing or unreadable 6_final.v fails. The check runs in `make blocks`, and tests/test_blocks.py runs it again on every block with the STA figures of section 3.

tests/test_block_function.py evaluates each block's own netlist gate by gate, the OCFTL cells by the evaluate functions of the characteriser's cell table (python/ocftl/cells.py) and the kit's flops, inverters and fa_1 by their functions, and checks 206 adds (six fixed, 200 drawn with seed 9) of every adder, and the chain and the ocftl_fa_1, ocftl_fa_2 and ocftl_ha_1 bits of ocftl_rows in every input state. An odd bit given its operand without its inverter fails there.

signoff's routed check takes the GDS and database of ocftl_rows, and `make hvtp4` runs the project's hvtp.4 check on the same GDS. `make chain-bench` writes the chain20_routed bench from the SPEF of ocftl_rows: its chain with the wiring of the route (Window driver and benches, section 2).

## 5 Figures

The flows of `make blocks` of 2026-12-21 on the four-stage chain driver, three at a time on the 8 cores of this machine, gave the figures below. Each routed with no detailed-routing violation.

| Block | Standard cells | Cell area | Core area | Flow time | Detailed routing |
|---|---|---|---|---|---|
| rca16_ocftl | 248 | 2640.03 um2 | 3771.12 um2 | 79 s | 35 s |
| rca16_hd | 168 | 1936.86 um2 | 3102.98 um2 | 77 s | 22 s |
| ocftl_rows | 353 | 3801.15 um2 | 5237.52 um2 | 816 s | 764 s |

In .ci/run the flow of ocftl_rows took 736 s on 8 cores (commit fce0f74, blocks in make check), and 1149 s on six cores and 1724 s under taskset -c 0,1 beside the characterisation (commit 1e7bc28). The detailed routing of ocftl_rows spends about 10 minutes in its third guides-tiles iteration, on metal1 notches at the CLK pins of ocftl_carryb_1 and ocftl_sumb_1. The output's metal1 strip of those cells runs 0.08 um to the right of the CLK pad, so a via on the pad cannot sit on the met2 track above it, and every route to CLK needs a metal1 jog. The router clears the notches in the end. On the compact stage core (README, section 2) the output's metal1 of ocftl_sumb_1 runs 0.14 um high under the CLK pad, and a via stack on the pad's centre is clean in Magic's DRC; ocftl_carryb_1 and ocftl_inv_1 keep the old core. In make of 2026-12-21 on the working tree of the compact stage core (ocftl_rows alone on one thread beside the characterisation, then rca16_ocftl and rca16_hd side by side), the flows took 695 s (ocftl_rows, 553 s of detailed routing, 7 min 37 s of it in the third iteration), 197 s and 197 s, each with no detailed-routing violation at the end; where the third iteration's violations sit was not traced (signoff/pending, ocftl-project:budget:blocks). In that run rca16_ocftl's adder cells take 38.71 um2 per bit against 20.02 um2 (reports/rca16_compare.md), and OpenSTA gives 3.349 ns to the last sum at tt and 4.582 ns at ss, a window of 3.054 ns at tt with -0.413 ns of window setup slack and +1.683 ns at ss, and hold slack of 0.107 and 0.217 ns. With a placement density of 0.60 the same iteration of rca16_ocftl had not ended after 12 minutes, which is why every block runs at 0.50.

signoff's routed check passed on ocftl_rows (every row cell as now drawn, LVS with 3848 devices matched, no violation in Magic's or KLayout's DRC), and the hvtp.4 check found no marker in its GDS. The same check pointed at the two adders (`signoff run signoff/ocftl.toml --only routed -D routed=rca16_ocftl`, and rca16_hd) matched 2793 and 2127 devices in LVS and found no DRC violation in either deck. Its items for the row cells that those blocks do not hold fail there, so these runs are not part of make check.

The comparison of rca16_ocftl with rca16_hd is in reports/rca16_compare.md, written by `make compare` from the flows' reports, the OpenSTA reports and the rca16 bench of the signoff run.
