<!--
---------------------------------------------------------------------------
characterisation.md  timing model and characteriser of the OCFTL cells
---------------------------------------------------------------------------
-->

# Characterisation

## 1 Timing model

An EE-FTL cell is described in Liberty as a clocked combinational cell. Each output's function is its evaluate function gated by CLK, so that the reset level and the evaluate function are both stated (OCFTL adder cells: architecture, section 4). A stage output is 0 in reset, so ocftl_inv_1 has function (!CLK&!A) and ocftl_carryb_1 has (!CLK&(!(A&B|C&(A|B)))). The outputs of ocftl_fa_1 sit behind static inverters and are 1 in reset, so COUT has function (CLK|(A&B|CIN&(A|B))). The Verilog model states the same thing (assign Y = CLK ? 1'b0 : ~A), with specify delays taken from the Liberty.

Every EE-FTL output carries the arcs below. A data pin's timing groups follow from the cell's stages: an edge that makes a stage output fall can happen in the hold phase as well as in the window, and an edge that needs a stage output to rise happens only in the window. ocftl_clkinv_2 is a static inverter with one negative-unate arc from A.

| Arc | Related pin | Edge | when | Measured from |
|---|---|---|---|---|
| C-Q | CLK | CLK falls, stage output rises | none | reset, CLKB low, every data state that evaluates the stage high, the worst at each entry |
| Reset | CLK | CLK rises, stage output falls | none | the window, in the same states, the worst at each entry |
| D-Q | data pin | the stage output falls | !CLK | every side state of the group in the window and in the hold phase, and in the window also after a C-Q rise, a pull-down and a release (section 3), the worst at each entry |
| Window | data pin | the stage output rises | !CLK&!CLKB | every side state of the group in the window, the stage at its ratioed low since reset and after a C-Q rise and a pull-down (section 3), the worst at each entry |
| Window setup | CLKB | setup_rising, a constraint for each data edge that needs a stage to rise | !CLK | the window, at max_capacitance |

Behind an inverter the output edge is the opposite of the stage edge, so the C-Q arc of ocftl_fa_1 is a falling COUT or SUM. SUM is positive unate in A where B and CIN are equal and negative where they differ, so each of its data pins has two pairs of timing groups, each with a condition on the other two inputs (when "!CLK&(!B&!CIN|B&CIN)" and the like). A rising A of ocftl_fa_1 can pull the carry stage low, which must then raise the sum stage, so A, B and CIN carry both a rise_constraint and a fall_constraint to CLKB (second review of the plan, case 2). The other cells have only the fall_constraint.

Where several data states or phases give the same timing group, the characteriser runs every one of them at every entry of the grid. Each delay entry is the slowest of them at that entry, each slew entry the largest slew of them at that entry (which may come from another state or phase than the delay), and each energy entry that of the run with the slowest delay. This is the rule signoff applies to the arcs that it simulates, and a tool that reads the table gets no entry faster than some state its when allows. The groups were not split into one group for each state: that gives the same runs, and a longer Liberty whose conditions OpenSTA would have to match. The rule and the max_transition check of section 4 together took the transients of a characterisation at tt and ss from 7839 to 16317 (2.1 times): ocftl_sumb_1, with 8 evaluated states and up to 44 runs an entry, went from 1963 to 5322, ocftl_fa_1 from 3545 to 7220, ocftl_carryb_1 from 1480 to 2824, and ocftl_inv_1 and ocftl_clkinv_2 moved little. On two cores that is 15 min 6 s against 6 min 19 s (reports/characterisation_time.md). Before commit a666ece the characteriser ranked the states once at a probe point (122 ps input slew, the fourth load of the grid) and filled the table from the slowest there, which left entries up to 10.7% fast elsewhere (ocftl_carryb_1, A falling, at ss) and took each slew from the slower phase's run. OpenSTA times the C-Q arc as an arc of its own, and in a cascade the window arc carries every other ripple edge (design review, finding 1). A three-stage chain of ocftl_inv_1 timed in OpenSTA (tests/test_sta.py) shows C-Q, D-Q and the window arc on one path. CLK propagates through the cells as a clock, so such a path is printed in full only with report_checks -format full_clock_expanded.

## 2 CLK and CLKB in signoff's model checks

signoff's logic and arcs checks walk a cell through sequences of input vectors. For ocftl_inv_1 the configuration states

    precharge = "CLK"
    legal     = "!(CLK & CLKB)"

and every later EE-FTL cell takes the same two keys. legal keeps CLK and CLKB from being high together, so the only way from reset into the hold phase is through the window, as with the window driver. precharge makes CLK the clock of a dynamic cell, so that while CLK is low a data input may only move the output towards its reset level. A falling input inside the hold phase, which freezes a wrong 0 in the real cell, is then never applied.

The other two forms were tried on hand-written Liberty on 2026-12-20, with `signoff run --only logic,liberty,arcs`. Without legal, the logic check lets CLK fall while CLKB is already high, so the stage never sees a window and holds Y at 0 where the function says 1. precharge = "!CLKB" lets A fall in the hold phase, with the same result. A fixture that drives CLKB from CLK through the window driver would take CLKB out of signoff's hands, so neither the A-fall arc (when !CLK&!CLKB) nor the window setup could be simulated. With the chosen form signoff simulates the C-Q, reset and A-fall arcs, every capacitance, the leakage states and the output energies.

The cost of the form is what signoff leaves out, which it lists as not simulated. The D-Q arc (A rising while CLK is low) and the window setup of A against CLKB never occur in its sequences, and neither does a CLKB edge with the output held. These three are compared with a second simulation by the project's tests (section 5). legal also hides the state in which CLK and CLKB overlap at the start of reset, which the window bench measures as overlap_ps (design review, finding 2).

## 3 Characteriser

The characteriser is the package python/ocftl, run by `make library`. Each cell at each corner has its own ngspice process, which python/ocftl/session.py drives through its command pipe, with one thread and one folder (build/char/CORNER/run/CELL). The deck is rendered from python/ocftl/templates/corner.sp.j2, and the models load once for each process. The processes run in parallel, as many at once as the machine has cores, the largest cells first, and each corner's results are merged into build/char/CORNER/results.json. Each cell with two outputs (ocftl_fa_1, ocftl_fa_2 and ocftl_ha_1) runs in three processes at each corner: the arcs of COUT, the arcs of SUM, and its pins, window setups and leakage. The netlists are those of signoff extract (build/extracted). The models are the kit's libs.tech/combined section of the corner, cut by python/ocftl/models.py to the parameters and the subcircuits of the devices that the netlists use, which a process reads in under a second against 15 s for the whole section, with the same operating points.

The measures are listed below. Every input edge is a straight ramp whose 20% to 80% part is the table's slew, which is also signoff's driver.

| Figure | Definition |
|---|---|
| Delay | input 50% to output 50% |
| Slew | output 20% to 80%, around the output's 50% crossing |
| Internal energy | supply energy from the edge until the next edge, less the settled supply power (the mean over the last 0.2 ns) times that time and half the load's CV2 |
| Pin capacitance | charge from the pin's source over the swing, the larger of every legal state in which the pin leaves the output where it is |
| Leakage | power from every source at the DC operating point of a resting state (reset and hold) |
| Contention | the same at the window state with the pull-down on, stated in the datasheet |
| Window setup | least lead of the data pin's 50% over CLKB's 50% for which the output still ends within 10% of vdd of its evaluate level, at max_capacitance, to 2 ps (section 3.1); behind an inverter, the stage node with the output at the lightest load |

The internal energy of CLK is measured where every stage node stays low through the window, so that no output moves (A, B and CIN high for ocftl_fa_1 and ocftl_fa_2). ocftl_ha_1 has no such state, because K_N and SUM_N are never low together, and every CLK edge moves COUT or SUM. Its CLK capacitance comes from the state with A and B high, where only SUM moves, and its CLK energy is left to the C-Q and reset arcs, as the input energy of a static cell is left to its output arcs. The Liberty therefore has no internal_power group on the CLK pin of ocftl_ha_1.

CLKB falls only after CLK has risen, from the state that legal leaves out, so a CLKB fall with CLK low cannot happen in use. Its fall_power is therefore a table of zeros, the Liberty's way of stating such an edge. Measured, that fall restarts the contention of a stage whose pull-down is on, and the current then creeps up as X drifts, so it has no settled figure.

Every state is reached by a path from reset, as signoff's own trials are. The edges of that path have a slew of 50 ps, because the CLK fall that opens the window leaves a charge on the inner node X that depends on its slew. At tt with 10 fF the A-fall delay is 216 ps after a 20 ps CLK edge and 225 ps after a 50 ps one, and signoff's trials use 50 ps. A window arc and a D-Q edge in the window are also run in a second history, the one that every stage of a ripple goes through: the pin stands at the level that lets the stage rise in its C-Q, and then moves three times in one run, a step apart, at the table's slew, pulling the stage low, releasing it and pulling it low again. The first move is the D-Q edge after a C-Q rise, the second the window arc and the third the D-Q edge of a stage that rose in its C-Q and was pulled low. The C-Q rise couples charge onto X that stays after the pull-down, so T3 drives less in the release that follows: for ocftl_sumb_1, A to SUM_N at ss with B = C = 0, K_N = 1, a 1.5 ns slew and 18 fF, the release takes 714 ps after a C-Q rise and 679 ps contended since reset (tests/test_cq_history.py). Each entry is the worst of both histories, as of every side state and phase; in the tables whose loads stayed the same the window arcs came out up to 46 ps slower than with contention since reset alone (up to 11% where the delay is over 0.3 ns), and the D-Q edges within 0.1%, and the maximum load of ocftl_inv_1 and ocftl_carryb_1 at tt and of ocftl_carryb_1 at ss fell by 0.5 to 1 fF, where the release after a C-Q rise went past max_transition. The run takes no more transients than before, since its first move is the D-Q run of the window that it replaces, but about 30% more ngspice time. The output must stand within 20% of vdd of its rail before each move, or the characterisation stops. signoff's trials reach a window state only through contention since reset, so its arcs check sees only the first history; where the two differ by over 5% its item stays open in signoff/pending. The hold states leave X and Y floating, and their DC operating point is the one signoff's leakage check also takes. That operating point is not always the one that a hold reached through the window keeps. In the Liberty of 2026-12-21 (the compact stage core), ocftl_fa_1 reads 14.6, 13.0 and 14.9 uW at tt in the hold states !A&!B&!CIN, A&!B&CIN and A&B&!CIN (as in the Liberty before), and 127 uW at ss in A&B&CIN, which read 1.68 nW before. An operating point of the extracted cell alone at ss, with A, B and CIN high, CLK low and CLKB high, puts COUT at 0 and draws 79.5 uA: the carry stage sits contended, a state that the window cannot leave behind, since signoff's contention bench, which holds A, B and CIN of ocftl_fa_1 high through the window, reads 0.023 uA 0.5 ns after CLKB at ss. ocftl_fa_2 and ocftl_ha_1 show the same in their first Liberty: 29.7 uW at tt in A&B&!CIN for ocftl_fa_2, and 12.9 uW at tt in !A&!B for ocftl_ha_1, a state in which no pull-down is on in evaluate. These entries overstate a block's report_power, and they stay open in signoff/pending.

CLKB freezes a stage node, not the inverter behind it, and the output's load cannot move that node. The window setup of ocftl_fa_1 and ocftl_fa_2 is therefore judged at COUT_N or SUM_N, and that of ocftl_ha_1 at K_N or SUM_N, the labelled inner nets, with the output at the lightest load of the grid.

The grids are 7 slews (10 ps to 1.5 ns, the kit's) by 7 loads, from 0.5 fF to max_capacitance in equal ratios. The window setup has a 3 by 3 grid of CLKB and A slews (10 ps, 122 ps, 1.5 ns).

### 3.1 Transients and searches

A transient has no fixed step. The corners of every input ramp are breakpoints, and between them ngspice's own truncation error control sets the step (gear, reltol 1e-4, chgtol 1.5e-16, trtol 1, at most 4 ns). A fixed 10 ps step, the earlier method's, set about 89% of the time points while nothing moved. The limits are tighter than ngspice's defaults (chgtol 1e-14, trtol 7), with which a delay of ocftl_fa_1 moved by 12%. ocftl_clkinv_2 runs its arcs with chgtol 1e-17, because a static inverter's crowbar current follows a slow input ramp while its output hardly moves, and with the deck's limit its energy at a 0.65 ns ramp came out 4% high. The supply and every input source also drive a charge meter, a capacitor of 1 uF fed by a current-controlled source with the source's current and held at its operating point by 1 MOhm, so that every charge and energy comes from ngspice's own integration. Summed from the sampled currents instead, a charge on a 10 ps ramp loses up to 5% where the steps are long. Each run writes a binary raw file of the cell's pins, stage nodes, supply current and meters, and the input currents only where a pin capacitance is measured.

A run that serves more than one purpose is simulated once: a run of the max_capacitance check at the grid's largest load is also the grid's entry there, and a setup's probe is the window arc's entry where the two fall in the same process. The pins process of ocftl_fa_1 starts once the processes of its outputs have ended, and takes their load limits rather than searching them again.

The window setup search starts from a guess. The table of the same edge that the cell measured last gives the shape, moved by how far the entries already found beside the one sought lie from it, and a cell's first table takes the same additive model of the two slews from its own neighbours. A bracket of the guess less and more a half-width (4 ps where both neighbours are known, up to 100 ps for a cell's first entry) is widened by doubling until it holds a failing and a passing lead, and is then halved until it is 2 ps wide. The passing end is the entry, so an entry lies at most 2 ps above the least passing lead. A search that has not ended after 24 runs fails. In each run the earlier of the two edges starts once the window has settled, and the output is judged over the last 0.2 ns of a run that ends a fixed time after CLKB starts (the load's settling time and three ramps), because near the boundary the output settles slowly and a later look passes more leads.

max_capacitance (section 4) is searched on its own 0.5 fF grid. The figure that limits the load, the C-Q rise against the window or a slew against max_transition, is interpolated between the ends of a bracket for the next load to run, the bracket narrows by at least one step each run and is halved where the same end has moved twice running. A search takes four to eight runs, where the log bisection of the earlier method took 14.

The method of commit 4283969 was compared once, entry by entry, with a reference run of the earlier method with a step of at most 2 ps and setup searches of 14 halvings (reports/characterisation_accuracy.md, written by `make char-accuracy`). Both filled a timing group from one side state; the worst-state rule of section 1 came after that comparison and was not compared with a reference of its own. The transients and times of each process, on 8 cores and on 2, are in reports/characterisation_time.md (`make bench-char`).

## 4 max_capacitance

The window must exceed the C-Q rise of every stage on its CLKB net at that stage's largest load (architecture, section 1.3). max_capacitance of an EE-FTL stage output is therefore at most the largest load whose C-Q rise, at the benches' 30 ps CLK slew and in the slowest data state at that load, is at most the window divided by 1.30. The specification asks for a margin of 25%, and the further 5 points cover the difference between the characteriser's runs and the window bench. The windows are those of the window bench (1968 ps at tt, 3320 ps at ss, doc/window_driver.md, section 2). The corners of `make corners` have no window bench, so they take tt's window and say so in their Liberty header.

Every output also keeps each of its arcs (C-Q, reset, D-Q and window, every state and phase) within the library's max_transition of 1.5 ns at every input slew of the grid, up to max_transition, as the kit's cells do at their max_capacitance. A first guess is the largest load whose C-Q slews at the 10 ps input slew stay within 1.5 ns (for an output behind an inverter or a static output, alone; for a stage output, the smaller of that and the window's load). At that load, which is the grid's largest, every run of every timing group is made at each of the 7 input slews. Where some runs exceed 1.5 ns, the largest load at which the run furthest over stays within it is searched, and every run is made again there, at most four times. The runs of the load that passes are the last column of the grid. The result is rounded down to 0.5 fF. Before commit a666ece only the C-Q slews at the 10 ps input slew were checked, and 202 entries of the two Liberty files went past 1.5 ns within max_capacitance (the D-Q rise of COUT and SUM of ocftl_fa_1 reached 1.82 ns at tt and 1.97 ns at ss).

The window bench loads the C-Q stage of each EE-FTL cell with its max_capacitance at the corner, and a test keeps the two equal. The values of the characterisation of 2026-12-21 by `make lib` with the four-stage window driver and the history after a C-Q rise (section 3) are listed below, with those of the Liberty of commit 3a368cc before both, whose windows were 971 ps at tt and 1611 ps at ss. Every output is set by max_transition: the window now allows 69 to 72 fF for ocftl_inv_1 and ocftl_carryb_1 and 43.5 fF for ocftl_sumb_1 at tt, and more at ss. At ss every stage output is set by a C-Q rise or a window arc at an input slew above 10 ps, the outputs of ocftl_fa_1 by the D-Q rise (a rising input pulling a stage low) at the 1.5 ns input slew, and ocftl_clkinv_2 by its rise at the 1.5 ns input slew. Each output of ocftl_fa_2, behind an inverter of twice the drive, takes twice the load of ocftl_fa_1's.

| Output | tt_025C_1v80 | ss_100C_1v60 | Set by | Before (tt, ss) |
|---|---|---|---|---|
| ocftl_inv_1 Y | 45.5 fF | 34 fF | transition | 33.5, 34 fF |
| ocftl_carryb_1 COUT_N | 42.5 fF | 31 fF | transition | 30, 31.5 fF |
| ocftl_sumb_1 SUM_N | 27 fF | 18 fF | transition | 17.5, 18 fF |
| ocftl_fa_1 COUT | 99.5 fF | 68.5 fF | transition | 99.5, 68.5 fF |
| ocftl_fa_1 SUM | 99.5 fF | 69.5 fF | transition | 99.5, 69.5 fF |
| ocftl_clkinv_2 Y | 351 fF | 265 fF | transition | 351, 265 fF |
| ocftl_fa_2 COUT | 200 fF | 139 fF | transition | 200, 139 fF |
| ocftl_fa_2 SUM | 199.5 fF | 139.5 fF | transition | 199.5, 139.5 fF |
| ocftl_ha_1 COUT | 106.5 fF | 77 fF | transition | 106.5, 77 fF |
| ocftl_ha_1 SUM | 107 fF | 77 fF | transition | 107, 77 fF |

## 5 Checks of the characteriser

The figures that signoff compares with its own ngspice runs are the delays, slews, capacitances, leakage and output energies. The project's tests (tests/test_char_crosscheck.py) compare the rest, at one grid point each, with a second simulation written apart from the characteriser: ngspice decks in batch mode whose .meas lines do the measuring.

| Figure | Second method |
|---|---|
| D-Q delay | .meas trig/targ in the window and in hold, the slower |
| Window setup | Y high with A 10 ps ahead of the setup, and not high 30% short of it |
| Input and output energies, CLK and the CLKB rise included | .meas integ of the supply current, less its settled value |
| Leakage | mean supply power at the end of a 20 ns transient in the state |
| Pin capacitance | the imaginary part of the pin's admittance in an AC analysis at 10 MHz |
| Window margin | the C-Q rise of a deck with the window bench's CLK edge at max_capacitance, against the Liberty's |
| Window arc after a C-Q rise | tests/test_cq_history.py: .meas trig/targ of the same release contended since reset and after a C-Q rise and a pull-down, the Liberty at least each less 1% (ocftl_sumb_1 A to SUM_N at ss, ocftl_ha_1 B to SUM at tt) |

signoff judged the CLK energy of ocftl_inv_1 at ss 2.97 fJ against the Liberty's 0.34 fJ. With A high the contention current of the window flows until CLK rises, and the CLK energy is the few fJ left once that standing current is taken out, so it moves with how long a run lasts before the edge. The item is listed in signoff/pending with a 'tool:' reason, and the second simulation above stands in for it.
