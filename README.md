# OCFTL adder cells for SKY130

OCFTL is a standard-cell library of energy-efficient feedthrough logic (EE-FTL) stages and adders for the SKY130 process. Every cell is drawn on the sky130_fd_sc_hd template (unithd site, 2.72 um rows, VPWR and VGND on met1 rails, pins on li1), so it abuts the kit's cells in the same rows and uses the kit's tap cell sky130_fd_sc_hd__tapvpwrvgnd_1. The figure of merit is area per adder bit, and delay and energy are measured against the kit's own cells.

## 1 Cells

The cells of release 1 are listed below. Every open item is kept in signoff/pending.

| Cell | Function in evaluate | Devices | Width | Area |
|---|---|---|---|---|
| ocftl_inv_1 | Y = !A, one EE-FTL stage (Y = 0 in reset) | T1 to T6 of the EE-FTL stage | 5 sites (2.30 um) | 6.256 um2 |
| ocftl_carryb_1 | COUT_N = !maj(A, B, C), one EE-FTL stage (0 in reset) | the stage with a mirror-carry pull-down of five nfets | 10 sites (4.60 um) | 12.512 um2 |
| ocftl_sumb_1 | SUM_N = !((A\|B\|C)&K_N \| A&B&C), one EE-FTL stage (0 in reset) | the stage with a pull-down of seven nfets | 10 sites (4.60 um) | 12.512 um2 |
| ocftl_fa_1 | COUT = maj(A, B, CIN), SUM = A^B^CIN (both 1 in reset) | a carry and a sum stage, each with a static output inverter | 22 sites (10.12 um) | 27.526 um2 |
| ocftl_clkinv_2 | Y = !A, static CLKB driver | three pfets and three nfets of 0.65 um | 4 sites (1.84 um) | 5.005 um2 |

The first cells of release 2 are listed below.

| Cell | Function in evaluate | Devices | Width | Area |
|---|---|---|---|---|
| ocftl_fa_2 | COUT = maj(A, B, CIN), SUM = A^B^CIN (both 1 in reset) | the two stages of ocftl_fa_1, each output inverter of two pfets and two nfets | 24 sites (11.04 um) | 30.029 um2 |
| ocftl_ha_1 | COUT = A&B, SUM = A^B (both 1 in reset) | a carry stage (K_N = !(A&B), two nfets in series) and a sum stage (SUM_N = !((A\|B)&K_N)), both with pull-ups of 0.42 um and each with a static output inverter | 16 sites (7.36 um) | 20.019 um2 |

A 16-bit ripple-carry adder is built from ocftl_carryb_1 and ocftl_sumb_1 in every bit, with the operands of odd bits inverted and the carry outputs chained with no inverter, so every carry resets to 0 and each bit adds one EE-FTL stage to the ripple. K_N of each bit's ocftl_sumb_1 is that bit's carry output. Even bits give SUM_N and odd bits SUM. ocftl_fa_1 is the drop-in cell for an adder bit that stands alone. The widths against the one-row nfet bound of each cell are in reports/cell_area.md.

An EE-FTL stage needs CLK and CLKB. CLKB rises a window W after CLK falls and falls a few gates after CLK rises. The window driver that makes CLKB from CLK (kit delay and OR cells ahead of ocftl_clkinv_2) is described in doc/window_driver.md, and every bench uses it. CLK must stay high for at least 0.35 ns in every reset, and for at least the reset arc of each output at its load (longer than 0.35 ns at max_capacitance at ss), and every input of an EE-FTL stage must be settled by the end of the window or move only upwards after it. An input of ocftl_fa_1, ocftl_fa_2 or ocftl_ha_1 must be settled by the end of the window on either edge, because a rising input can need the sum stage to rise through the carry stage.

## 2 Template

The cells keep the kit's well and implant edges, which layout/gen_rules.py measures on sky130_fd_sc_hd__inv_1 and writes to layout/rules.tsv. The Magic template (layout/template.tcl) draws the rails, wells, implants, the areaid.standardc marker and an NPC band from that table. Every kit cell carries hvtp up to the VPWR edge, so the template also draws an hvtp band of 0.38 um along that edge. Without it the kit cells' hvtp could meet only at a corner where a kit cell and an OCFTL cell change sides across a shared rail. The OCFTL pfets are plain sky130_fd_pr__pfet_01v8, so their gates must end 0.18 um below the band (hvtp.4), which limits a pfet to 0.675 um. signoff's DRC deck has no hvtp.4 and Magic's rules do not see the band, so `make check` runs the project's own one-rule check (layout/hvtp4.drc, driven by python/ocftl/hvtp4.py). It checks every cell alone and beside sky130_fd_sc_hd__inv_1 on each of its four sides, with both cells in either flip, and fails on any marker. The rule also stays open in signoff/pending.

The template also holds the compact EE-FTL stage core (procedure stage_core), the stage head (stage_head: the core with the first two pull-down gates, the VGND contact after them and T2) and the sum stage drawn on the head (sum_stage). The core puts T1 over T6, T3 over T4 and the stage output's path to its pfet drain in metal1 along the bottom and up the cell edge, so the first pull-down gate follows T6 0.045 um beyond the contacted pitch of the row (0.43 um) and T2 sits over the pull-downs. ocftl_sumb_1 and the sum stage of ocftl_fa_1 call sum_stage, one from the left edge and one mirrored from the right. The core needs pull-ups of 0.42 um: with 0.65 um pfets the T3 and CLK gate pads no longer fit side by side over T4 (the comment above stage_core gives the rules), so the carry stages of ocftl_carryb_1 and ocftl_fa_1, with pull-ups of 0.65 um, keep the pattern of ocftl_inv_1. ocftl_fa_1 and ocftl_fa_2 are drawn by one procedure (layout/full_adder.tcl), which gives ocftl_fa_2 output inverters of two fingers each and two more sites. Both stages of ocftl_ha_1 stand on the stage head, with their pull-downs facing each other and each output inverter outside its stage's core.

## 3 Using the library in an ORFS design

The library is added to a sky130hd design of OpenROAD-flow-scripts with the usual variables in the design's config.mk, after `make library` has built the views:

```make
OCFTL_CELLS = ocftl_inv_1 ocftl_carryb_1 ocftl_sumb_1 ocftl_fa_1 ocftl_clkinv_2 ocftl_fa_2 ocftl_ha_1
export ADDITIONAL_LEFS = $(foreach cell,$(OCFTL_CELLS),$(OCFTL)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(OCFTL)/lib/ocftl__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach cell,$(OCFTL_CELLS),$(OCFTL)/build/gds/$(cell).gds)
```

The Liberty describes an EE-FTL cell as a clocked combinational cell whose stage outputs are 0 while CLK is high (the outputs of the adder cells ocftl_fa_1, ocftl_fa_2 and ocftl_ha_1, behind inverters, are 1), with a C-Q arc from CLK, a reset arc, a D-Q arc and a window arc from each data input, and a setup against the rise of CLKB for every data edge that needs a stage to rise (doc/characterisation.md). CLK reaches the outputs through the C-Q arc, so OpenSTA counts them as part of the clock network and prints such paths in full only with `report_checks -format full_clock_expanded`. The Verilog models in verilog/ hold the same function and specify delays from the typical Liberty. Every cell of the window driver, the EE-FTL cells and their nets must be set_dont_touch before global placement, because the resizer removes delay cells whose function is a buffer. Clock tree synthesis needs more than that: it must be given the root clock net alone (CTS_ARGS with -clk_nets), ocftl_clkinv_2 must stay dont_touch through it, and the OCFTL cells must be in DONT_USE_CELLS, or CTS buffers the carry nets, clones the CLKB driver and takes ocftl_clkinv_2 for its dummy loads. The routed blocks in block/ (doc/blocks.md) carry the whole recipe in their config.mk and hook files, and `make blocks` builds them.

A block's report_power leaves out the contention current of the window. In the window (CLK and CLKB both low) every stage whose pull-down is on draws current through its clocked pull-up until CLKB rises. OpenSTA takes CLK and CLKB as independent inputs, so a window state in a leakage group would be charged two to three times its true share of the cycle (Design review of the architecture, finding 11). The Liberty therefore holds leakage states for the reset and the hold only, and tests/test_leakage_states.py keeps every window state out of the leakage groups of every EE-FTL cell at every corner. In an adder this current is most of the energy: about 2700 fJ of the 4155 fJ that the cells of the 16-bit adder draw per add at tt (doc/window_driver.md, section 4). To add it to a block's power, take for each stage that is contended in a cycle its contention current from section 5 of its datasheet (an operating point, which understates a window's current), times vdd, times the window W, once per cycle. The datasheet also gives each state's charge per ns of window, so the energy of one contended stage in one cycle is that charge times W times vdd (for ocftl_carryb_1 at tt, 37.3 fC per ns times 2.98 ns times 1.8 V, about 200 fJ), and the power is the sum over the contended stages times the clock frequency.

## 4 Building and testing

The main job builds every view of every cell (schematic netlists, layouts, LEF, extracted netlists, and Liberty and Verilog from the characteriser at tt_025C_1v80 and ss_100C_1v60, with one ngspice process for each cell and corner, as many at once as the machine has cores), and beside the characterisation the routed blocks of doc/blocks.md with OpenROAD-flow-scripts ($FLOW_HOME, /opt/orfs/flow by default):

```sh
make library
```

The test command runs the project's tests and then the sign-off:

```sh
make check
```

The committed views (lef/, lib/, verilog/) are refreshed from build/ only on request, by `make lef` and `make lib`, and signoff's rebuilt check compares them with each fresh build. `make corners` characterises ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80 into build/corners, `make datasheets` writes doc/datasheets from the committed Liberty, the characterisation results and the bench figures of the last signoff run, `make bound` writes reports/cell_area.md, each cell's width against its one-row nfet bound, and `make chain-bench` writes benches/chain20_routed.sp, the chain20 bench with the wiring of the routed ocftl_rows from its SPEF. CI runs none of the four, and tests keep reports/cell_area.md and benches/chain20_routed.sp current.

Two targets measure the characteriser itself, and CI runs neither. `make bench-char` characterises every cell at tt and ss again from scratch in build/bench-char and prints the transients, simulated time and CPU and wall time of each session, which reports/characterisation_time.md keeps for one run on 8 cores and one on 2. `make char-accuracy` runs the characteriser of commit 8d21e67 with a 2 ps step cap and finer setup searches (the patch reports/characterisation_reference.patch) as a reference, about an hour on 8 cores, and writes reports/characterisation_accuracy.md, every table of today's characteriser against it. That report compares the method of commit 4283969, which filled each timing group from the side state that was slowest at one probe point, as the reference does. Since every entry became the worst of every side state and phase (doc/characterisation.md, section 1), the tables differ from that reference by design wherever another state is slower, and `make char-accuracy` has not been run on the new method.

The build needs the tools of the chip machine on PATH (Magic, Netgen, xschem, ngspice, KLayout, OpenROAD, OpenSTA, python3) and OpenROAD-flow-scripts, the sky130A process kit under $PDK_ROOT, and the sign-off command `signoff`, a tool of the machine that is not part of this repository. The first target that runs the project's Python (`make check` on a new clone) makes a virtual environment in .venv at the root of the repository with `python3 -m venv` and installs the pinned packages of requirements.txt into it from PyPI. It is made again whenever requirements.txt changes, and `make venv` makes it alone. Nothing is installed outside the repository. pip keeps its download cache in $HOME/.cache/pip, and the netlister creates $HOME/.xschem, without which some xschem runs write no netlist. Only a last line of SIGNOFF PASS from `signoff run signoff/ocftl.toml` is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and no release is cut while that list holds a row.

## 5 Repository

The repository is laid out by stage of the flow, as in the table below.

| Path | Content |
|---|---|
| cells/NAME/ | xschem schematic and symbol, and cells/netlist.sh |
| layout/ | rule table and its generator, Magic template, layout/cells/NAME.tcl, hvtp.4 deck |
| benches/ | ngspice decks of the sign-off benches, the window drivers and the rca16 deck's generator; chain20_routed.sp is written by python/ocftl/chainwiring.py |
| python/ocftl/ | characteriser and its accuracy comparison, Liberty, Verilog and datasheet writers, bench post-processing, hvtp.4 check, one-row bound, routed netlist check, STA figures and adder comparison |
| lef/ | committed LEF, written by Magic |
| lib/, verilog/ | committed Liberty and Verilog models, written by the characteriser |
| signoff/ | locked limits, configuration, pending list |
| doc/ | window driver and benches, characterisation, routed blocks, datasheets, design review table |
| block/ | ORFS designs of the routed blocks: netlist generator, config.mk, SDC, flow hooks and OpenSTA script |
| reports/ | cell widths against the one-row bound, the characteriser's accuracy against its reference run and its time, the routed adders side by side |
| tests/ | pytest tests, their inputs in tests/cases, and the planted faults in tests/faults |
