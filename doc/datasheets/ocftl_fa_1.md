<!--
---------------------------------------------------------------------------
ocftl_fa_1.md  datasheet of ocftl_fa_1
---------------------------------------------------------------------------
Written by python/ocftl/datasheet.py (make datasheets); do not edit.
-->

# ocftl_fa_1

## 1 Function

ocftl_fa_1 is a full adder built from a carry stage and a sum stage, each followed by a static inverter. While CLK is low it gives COUT = maj(A, B, CIN) and SUM = A^B^CIN, and while CLK is high both outputs are 1. The inner stage outputs are labelled COUT_N and SUM_N. A drop-in cell for a lone adder bit, it is slower in a ripple carry than a chain of ocftl_carryb_1 stages. The cell is 11.04 um wide (24 sites of unithd) and 2.72 um high, 30.0288 um2.

The outputs in each phase of the clock are listed below.

| Phase | CLK | CLKB | COUT | SUM |
|---|---|---|---|---|
| Reset | 1 | 0 | 1 | 1 |
| Window | 0 | 0 | A&B\|CIN&(A\|B) | A^B^CIN |
| Hold | 0 | 1 | A&B\|CIN&(A\|B) | A^B^CIN |

In the window a stage whose pull-down is on holds its output at the ratioed level VOL. In the hold phase a stage output that is low is frozen until the next reset, and one that is high can still fall. CLK and CLKB are never high together. Every data input must be settled by the end of the window, or move only in the direction that the hold phase allows (the window setup of section 3). CLK must stay high for at least 0.35 ns in every reset, a limit of the window driver (doc/window_driver.md, section 3).

## 2 Pins

The pins are listed below with their capacitance, the larger of the rise and fall charge over swing in the states where the pin leaves the output where it is.

| Pin | Direction | Capacitance tt_025C_1v80 (fF) | Capacitance ss_100C_1v60 (fF) |
|---|---|---|---|
| A | input | 4.95 | 4.82 |
| B | input | 4.36 | 4.27 |
| CIN | input | 4.29 | 4.19 |
| CLK | input | 6.09 | 5.89 |
| CLKB | input | 6.66 | 6.89 |
| COUT | output |  |  |
| SUM | output |  |  |

## 3 Timing

The arcs below are read from the Liberty at an input slew of 53 ps and a load of 7.73 fF (the third slew and fourth load of the tables). Delays are 50% to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.

| Arc | Edge | Condition | Delay tt_025C_1v80 (ps) | Slew tt_025C_1v80 (ps) | Energy tt_025C_1v80 (fJ) | Delay ss_100C_1v60 (ps) | Slew ss_100C_1v60 (ps) | Energy ss_100C_1v60 (fJ) |
|---|---|---|---|---|---|---|---|---|
| Reset | CLK rises, COUT rises | any | 183.8 | 114.4 | 22 | 292.9 | 151.4 | 16 |
| C-Q | CLK falls, COUT falls | any | 377.0 | 110.1 | 16.7 | 531.7 | 155.6 | 14.3 |
| A to COUT, D-Q | COUT rises | !CLK | 214.5 | 139.2 | 34.5 | 322.5 | 188.7 | 25.8 |
| A to COUT, window | COUT falls | !CLK&!CLKB | 316.3 | 111.1 | 12.2 | 441.2 | 156.9 | 9.9 |
| B to COUT, D-Q | COUT rises | !CLK | 209.2 | 137.5 | 33.5 | 314.7 | 184.2 | 25.1 |
| B to COUT, window | COUT falls | !CLK&!CLKB | 302.9 | 111.1 | 10.4 | 424.2 | 157.0 | 8.48 |
| CIN to COUT, D-Q | COUT rises | !CLK | 210.4 | 137.6 | 36.6 | 314.6 | 185.8 | 27.4 |
| CIN to COUT, window | COUT falls | !CLK&!CLKB | 280.1 | 106.3 | 9.92 | 395.9 | 151.4 | 8.14 |
| Reset | CLK rises, SUM rises | any | 169.2 | 113.1 | 23.8 | 264.7 | 145.8 | 17.3 |
| C-Q | CLK falls, SUM falls | any | 445.5 | 117.1 | 6.99 | 651.0 | 168.4 | 8.32 |
| A to SUM, D-Q | SUM rises | !CLK&(!B&!CIN\|B&CIN) | 214.9 | 140.6 | 13.9 | 327.5 | 189.1 | 9.87 |
| A to SUM, window | SUM falls | !CLK&!CLKB&(!B&!CIN\|B&CIN) | 400.5 | 119.2 | 11.4 | 585.1 | 170.5 | 10 |
| A to SUM, window | SUM falls | !CLK&!CLKB&(!B&CIN\|B&!CIN) | 438.9 | 117.5 | 13.2 | 638.9 | 168.8 | 11.6 |
| A to SUM, window | SUM rises | !CLK&!CLKB&(!B&CIN\|B&!CIN) | 442.7 | 130.0 | 35.5 | 620.1 | 167.2 | 25.6 |
| B to SUM, D-Q | SUM rises | !CLK&(!A&!CIN\|A&CIN) | 221.5 | 140.6 | 14.4 | 340.5 | 189.3 | 10.2 |
| B to SUM, window | SUM falls | !CLK&!CLKB&(!A&!CIN\|A&CIN) | 389.0 | 120.1 | 9.18 | 564.3 | 171.5 | 8.09 |
| B to SUM, window | SUM falls | !CLK&!CLKB&(!A&CIN\|A&!CIN) | 438.6 | 117.4 | 13.9 | 640.0 | 168.6 | 12.1 |
| B to SUM, window | SUM rises | !CLK&!CLKB&(!A&CIN\|A&!CIN) | 429.5 | 129.9 | 33.7 | 603.4 | 167.1 | 24.2 |
| CIN to SUM, D-Q | SUM rises | !CLK&(!A&!B\|A&B) | 222.1 | 140.8 | 14.8 | 343.2 | 189.6 | 10.4 |
| CIN to SUM, window | SUM falls | !CLK&!CLKB&(!A&!B\|A&B) | 377.1 | 119.4 | 10.2 | 552.8 | 170.8 | 9.14 |
| CIN to SUM, window | SUM falls | !CLK&!CLKB&(!A&B\|A&!B) | 414.8 | 114.5 | 12.7 | 608.2 | 165.5 | 11.2 |
| CIN to SUM, window | SUM rises | !CLK&!CLKB&(!A&B\|A&!B) | 413.9 | 132.0 | 33.2 | 586.5 | 171.8 | 23.9 |

The window setup of each data input is listed below: the least time from the input's edge to the rise of CLKB, with the outputs at their lightest load, since CLKB freezes the stage nodes inside the cell, for CLKB slews of 10 ps, 122 ps and 1.5 ns and an input slew of 122 ps. An edge that the hold phase can still take has no setup.

| Input | Edge | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |
|---|---|---|---|---|---|
| A | rise | tt_025C_1v80 | 231 | 161 | -197 |
| A | rise | ss_100C_1v60 | 300 | 228 | -224 |
| A | fall | tt_025C_1v80 | 56 | -2 | -374 |
| A | fall | ss_100C_1v60 | 54 | -6 | -474 |
| B | rise | tt_025C_1v80 | 225 | 157 | -205 |
| B | rise | ss_100C_1v60 | 296 | 226 | -228 |
| B | fall | tt_025C_1v80 | 44 | -12 | -394 |
| B | fall | ss_100C_1v60 | 38 | -20 | -498 |
| CIN | rise | tt_025C_1v80 | 213 | 147 | -185 |
| CIN | rise | ss_100C_1v60 | 276 | 208 | -212 |
| CIN | fall | tt_025C_1v80 | 28 | -26 | -396 |
| CIN | fall | ss_100C_1v60 | 20 | -36 | -504 |

## 4 Load limit

max_capacitance of an output behind an inverter keeps its slews at the 10 ps input slew below 1.5 ns.

| Output | Corner | max_capacitance (fF) |
|---|---|---|
| COUT | tt_025C_1v80 | 119.5 |
| COUT | ss_100C_1v60 | 90 |
| SUM | tt_025C_1v80 | 120 |
| SUM | ss_100C_1v60 | 90 |

## 5 Leakage and contention

Leakage is the power from every source at the DC operating point of each resting state.

| State | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| !A&!B&!CIN&!CLK&CLKB | 14554 | 3.75 |
| !A&!B&!CIN&CLK&!CLKB | 0.159 | 1.2 |
| !A&!B&CIN&!CLK&CLKB | 441 | 1.86 |
| !A&!B&CIN&CLK&!CLKB | 0.159 | 1.2 |
| !A&B&!CIN&!CLK&CLKB | 20.5 | 1.81 |
| !A&B&!CIN&CLK&!CLKB | 0.159 | 1.2 |
| !A&B&CIN&!CLK&CLKB | 1364 | 3.32 |
| !A&B&CIN&CLK&!CLKB | 0.159 | 1.2 |
| A&!B&!CIN&!CLK&CLKB | 184 | 1.17 |
| A&!B&!CIN&CLK&!CLKB | 0.159 | 1.2 |
| A&!B&CIN&!CLK&CLKB | 13020 | 3.4 |
| A&!B&CIN&CLK&!CLKB | 0.159 | 1.2 |
| A&B&!CIN&!CLK&CLKB | 14872 | 3.52 |
| A&B&!CIN&CLK&!CLKB | 0.159 | 1.2 |
| A&B&CIN&!CLK&CLKB | 0.247 | 1.68 |
| A&B&CIN&CLK&!CLKB | 0.159 | 1.2 |

In the window a stage whose pull-down is on draws a contention current until CLKB rises. The power of each such state and its charge for each ns of window are listed below.

| State | tt_025C_1v80 (uW) | tt_025C_1v80 (fC per ns) | ss_100C_1v60 (uW) | ss_100C_1v60 (fC per ns) |
|---|---|---|---|---|
| !A&!B&CIN&!CLK&!CLKB | 43.5 | 24.2 | 26.2 | 16.4 |
| !A&B&!CIN&!CLK&!CLKB | 43.5 | 24.2 | 26.2 | 16.4 |
| !A&B&CIN&!CLK&!CLKB | 67.1 | 37.3 | 41.4 | 25.9 |
| A&!B&!CIN&!CLK&!CLKB | 43.5 | 24.2 | 26.2 | 16.4 |
| A&!B&CIN&!CLK&!CLKB | 67.1 | 37.3 | 41.4 | 25.9 |
| A&B&!CIN&!CLK&!CLKB | 67.1 | 37.3 | 41.4 | 25.9 |
| A&B&CIN&!CLK&!CLKB | 114.4 | 63.6 | 70.3 | 44.0 |

## 6 Bench figures

The figures below come from the benches of the signoff run of 2026-12-20 (build/signoff/ocftl/spec/values.csv), on the extracted cells.

| Row | tt_025C_1v80 | ss_100C_1v60 | Unit |
|---|---|---|---|
| vol_fa_1_carry | 207.4 | 233.2 | mV |
| vol_fa_1_sum | 182.4 | 200.7 | mV |
| swing_fa_1 | 99.95 | 99.95 | % of vdd |
| late_current_fa_1 | 0.01507 | 0.04897 | uA |

## 7 Runs

The Liberty figures come from the characterisation runs below, each an ngspice session on the netlist of signoff extract.

| Corner | Liberty | Transients (all cells) | Time of this cell (s) | Date |
|---|---|---|---|---|
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 3921 | 141 | 2026-12-20 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 3918 | 139 | 2026-12-20 |
