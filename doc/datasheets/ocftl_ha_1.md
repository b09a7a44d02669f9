<!--
---------------------------------------------------------------------------
ocftl_ha_1.md  datasheet of ocftl_ha_1
---------------------------------------------------------------------------
Written by python/ocftl/datasheet.py (make datasheets); do not edit.
-->

# ocftl_ha_1

## 1 Function

ocftl_ha_1 is a half adder built from a carry stage and a sum stage, each followed by a static inverter. The carry stage gives K_N = !(A&B) through two nfets in series, and the sum stage gives SUM_N = !((A|B)&K_N). While CLK is low the cell gives COUT = A&B and SUM = A^B, and while CLK is high both outputs are 1. The inner stage outputs are labelled K_N and SUM_N. A rising input that pulls K_N low needs SUM_N to rise, so both edges of A and B have a window setup. Every CLK edge moves COUT or SUM, so the CLK capacitance is taken with A and B high, where only SUM moves, and CLK has no internal energy apart from the C-Q and reset arcs (doc/characterisation.md, section 3). The cell is 7.36 um wide (16 sites of unithd) and 2.72 um high, 20.0192 um2.

The outputs in each phase of the clock are listed below.

| Phase | CLK | CLKB | COUT | SUM |
|---|---|---|---|---|
| Reset | 1 | 0 | 1 | 1 |
| Window | 0 | 0 | A&B | A^B |
| Hold | 0 | 1 | A&B | A^B |

In the window a stage whose pull-down is on holds its output at the ratioed level VOL. In the hold phase a stage output that is low is frozen until the next reset, and one that is high can still fall. CLK and CLKB are high together only briefly at the start of reset (doc/window_driver.md, section 2). Every data input must be settled by the end of the window, or move only in the direction that the hold phase allows (the window setup of section 3). CLK must stay high for at least 0.35 ns in every reset, a limit of the window driver (doc/window_driver.md, section 3), and for at least the reset arc of each output at its load (longer than 0.35 ns at max_capacitance at ss).

## 2 Pins

The pins are listed below with their capacitance, the larger of the rise and fall charge over swing in the states where the pin leaves the output where it is.

| Pin | Direction | Capacitance tt_025C_1v80 (fF) | Capacitance ss_100C_1v60 (fF) |
|---|---|---|---|
| A | input | 2.47 | 2.41 |
| B | input | 2.54 | 2.48 |
| CLK | input | 4.9 | 4.68 |
| CLKB | input | 2.71 | 2.83 |
| COUT | output |  |  |
| SUM | output |  |  |

## 3 Timing

The arcs below are read from the Liberty at an input slew of 53 ps and a load of 7.30 fF (the third slew and fourth load of the tables). Delays are 50% to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.

| Arc | Edge | Condition | Delay tt_025C_1v80 (ps) | Slew tt_025C_1v80 (ps) | Energy tt_025C_1v80 (fJ) | Delay ss_100C_1v60 (ps) | Slew ss_100C_1v60 (ps) | Energy ss_100C_1v60 (fJ) |
|---|---|---|---|---|---|---|---|---|
| Reset | CLK rises, COUT rises | any | 154.8 | 104.6 | 21.2 | 236.9 | 128.7 | 15.3 |
| C-Q | CLK falls, COUT falls | any | 382.4 | 113.0 | 7.83 | 558.9 | 160.5 | 7.83 |
| A to COUT, D-Q | COUT rises | !CLK | 164.4 | 116.8 | 30.5 | 229.5 | 144.9 | 22.7 |
| A to COUT, window | COUT falls | !CLK&!CLKB | 288.7 | 111.2 | 0.574 | 426.1 | 158.6 | 0.927 |
| B to COUT, D-Q | COUT rises | !CLK | 168.2 | 117.5 | 30.1 | 238.0 | 146.1 | 22.4 |
| B to COUT, window | COUT falls | !CLK&!CLKB | 331.9 | 114.1 | 1.18 | 484.4 | 161.7 | 1.28 |
| Reset | CLK rises, SUM rises | any | 132.7 | 103.3 | 20.7 | 193.4 | 122.1 | 14.8 |
| C-Q | CLK falls, SUM falls | any | 274.5 | 99.7 | 17.1 | 403.6 | 145.9 | 15.6 |
| A to SUM, D-Q | SUM rises | !CLK&!B | 155.2 | 116.3 | 16.9 | 217.3 | 143.3 | 12.3 |
| A to SUM, window | SUM falls | !CLK&!CLKB&!B | 306.1 | 99.9 | 3.22 | 442.9 | 141.1 | 3.51 |
| A to SUM, window | SUM falls | !CLK&!CLKB&B | 284.5 | 91.7 | 7.82 | 415.1 | 132.1 | 7.65 |
| A to SUM, window | SUM rises | !CLK&!CLKB&B | 360.8 | 119.9 | 23.6 | 523.1 | 149.6 | 16.2 |
| B to SUM, D-Q | SUM rises | !CLK&!A | 153.4 | 115.4 | 16.3 | 212.8 | 141.4 | 11.8 |
| B to SUM, window | SUM falls | !CLK&!CLKB&!A | 310.9 | 99.9 | 3.09 | 450.0 | 141.2 | 3.45 |
| B to SUM, window | SUM falls | !CLK&!CLKB&A | 296.3 | 93.2 | 7.77 | 434.5 | 133.9 | 7.64 |
| B to SUM, window | SUM rises | !CLK&!CLKB&A | 417.1 | 121.2 | 22.9 | 600.2 | 151.5 | 15.5 |

The window setup of each data input is listed below: the least time from the input's edge to the rise of CLKB, with the outputs at their lightest load, since CLKB freezes the stage nodes inside the cell, for CLKB slews of 10 ps, 122 ps and 1.5 ns and an input slew of 122 ps. An edge that the hold phase can still take has no setup.

| Input | Edge | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |
|---|---|---|---|---|---|
| A | rise | tt_025C_1v80 | 130 | 72 | -218 |
| A | rise | ss_100C_1v60 | 165 | 105 | -265 |
| A | fall | tt_025C_1v80 | 52 | -10 | -316 |
| A | fall | ss_100C_1v60 | 61 | -3 | -393 |
| B | rise | tt_025C_1v80 | 136 | 76 | -208 |
| B | rise | ss_100C_1v60 | 179 | 115 | -249 |
| B | fall | tt_025C_1v80 | 94 | 26 | -292 |
| B | fall | ss_100C_1v60 | 119 | 49 | -359 |

## 4 Load limit

max_capacitance of an output behind an inverter keeps every arc's output slew within 1.5 ns at every input slew up to 1.5 ns.

| Output | Corner | max_capacitance (fF) |
|---|---|---|
| COUT | tt_025C_1v80 | 106.5 |
| COUT | ss_100C_1v60 | 77 |
| SUM | tt_025C_1v80 | 107 |
| SUM | ss_100C_1v60 | 77 |

## 5 Leakage and contention

Leakage is the power from every source at the DC operating point of each resting state.

| State | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| !A&!B&!CLK&CLKB | 12921 | 3.44 |
| !A&!B&CLK&!CLKB | 0.0684 | 0.367 |
| !A&B&!CLK&CLKB | 83.4 | 1.85 |
| !A&B&CLK&!CLKB | 0.0684 | 0.367 |
| A&!B&!CLK&CLKB | 5681 | 1.92 |
| A&!B&CLK&!CLKB | 0.0684 | 0.367 |
| A&B&!CLK&CLKB | 83.4 | 1.85 |
| A&B&CLK&!CLKB | 0.0684 | 0.367 |

In the window a stage whose pull-down is on draws a contention current until CLKB rises. The power of each such state and its charge for each ns of window are listed below, at the DC operating point with X floating. A stage in a window of a few ns draws more, because X stays near its level after reset.

| State | tt_025C_1v80 (uW) | tt_025C_1v80 (fC per ns) | ss_100C_1v60 (uW) | ss_100C_1v60 (fC per ns) |
|---|---|---|---|---|
| !A&B&!CLK&!CLKB | 43.5 | 24.2 | 26.2 | 16.4 |
| A&!B&!CLK&!CLKB | 43.5 | 24.2 | 26.2 | 16.4 |
| A&B&!CLK&!CLKB | 43.5 | 24.2 | 26.2 | 16.4 |

## 6 Bench figures

The figures below come from the benches of the signoff run of 2026-12-21 (build/signoff/ocftl/spec/values.csv), on the extracted cells.

| Row | tt_025C_1v80 | ss_100C_1v60 | Unit |
|---|---|---|---|
| vol_ha_1 | 114.6 | 128.6 | mV |
| swing_ha_1 | 99.99 | 99.99 | % of vdd |
| late_current_ha_1 | 0.02118 | 0.07004 | uA |

## 7 Runs

The Liberty figures come from the characterisation runs below, each an ngspice session on the netlist of signoff extract.

| Corner | Liberty | Transients (all cells) | Time of this cell (s) | Date |
|---|---|---|---|---|
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 13502 | 57 | 2026-12-21 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 13902 | 70 | 2026-12-21 |
