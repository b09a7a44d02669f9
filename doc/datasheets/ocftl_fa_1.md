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

The arcs below are read from the Liberty at an input slew of 53 ps and a load of 7.00 fF (the third slew and fourth load of the tables). Delays are 50% to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.

| Arc | Edge | Condition | Delay tt_025C_1v80 (ps) | Slew tt_025C_1v80 (ps) | Energy tt_025C_1v80 (fJ) | Delay ss_100C_1v60 (ps) | Slew ss_100C_1v60 (ps) | Energy ss_100C_1v60 (fJ) |
|---|---|---|---|---|---|---|---|---|
| Reset | CLK rises, COUT rises | any | 177.5 | 106.0 | 20.8 | 281.3 | 138.5 | 14.9 |
| C-Q | CLK falls, COUT falls | any | 370.4 | 104.8 | 17.9 | 518.7 | 144.7 | 15.4 |
| A to COUT, D-Q | COUT rises | !CLK | 206.6 | 128.9 | 33.3 | 307.4 | 170.8 | 24.6 |
| A to COUT, window | COUT falls | !CLK&!CLKB | 309.7 | 105.8 | 13.4 | 428.1 | 146.1 | 11 |
| B to COUT, D-Q | COUT rises | !CLK | 201.4 | 126.9 | 32.3 | 300.0 | 165.9 | 23.9 |
| B to COUT, window | COUT falls | !CLK&!CLKB | 296.3 | 105.9 | 11.6 | 411.1 | 146.1 | 9.59 |
| CIN to COUT, D-Q | COUT rises | !CLK | 202.6 | 127.4 | 35.4 | 299.8 | 168.2 | 26.2 |
| CIN to COUT, window | COUT falls | !CLK&!CLKB | 273.7 | 101.0 | 11.1 | 383.3 | 140.7 | 9.27 |
| Reset | CLK rises, SUM rises | any | 162.8 | 104.3 | 22.5 | 253.6 | 132.9 | 16.1 |
| C-Q | CLK falls, SUM falls | any | 438.4 | 118.1 | 8.18 | 637.5 | 168.6 | 9.43 |
| A to SUM, D-Q | SUM rises | !CLK&(!B&!CIN\|B&CIN) | 206.8 | 130.1 | 12.7 | 312.9 | 172.0 | 8.73 |
| A to SUM, window | SUM falls | !CLK&!CLKB&(!B&!CIN\|B&CIN) | 393.4 | 113.8 | 12.6 | 571.4 | 159.8 | 11.1 |
| A to SUM, window | SUM falls | !CLK&!CLKB&(!B&CIN\|B&!CIN) | 431.8 | 112.1 | 14.4 | 625.4 | 158.3 | 12.7 |
| A to SUM, window | SUM rises | !CLK&!CLKB&(!B&CIN\|B&!CIN) | 435.3 | 120.3 | 34.3 | 607.3 | 151.7 | 24.5 |
| B to SUM, D-Q | SUM rises | !CLK&(!A&!CIN\|A&CIN) | 213.4 | 130.1 | 13.2 | 325.8 | 172.1 | 9.03 |
| B to SUM, window | SUM falls | !CLK&!CLKB&(!A&!CIN\|A&CIN) | 381.7 | 114.7 | 10.4 | 550.6 | 161.0 | 9.2 |
| B to SUM, window | SUM falls | !CLK&!CLKB&(!A&CIN\|A&!CIN) | 431.5 | 112.0 | 15.1 | 626.4 | 158.1 | 13.3 |
| B to SUM, window | SUM rises | !CLK&!CLKB&(!A&CIN\|A&!CIN) | 422.1 | 122.9 | 32.5 | 590.6 | 157.3 | 23 |
| CIN to SUM, D-Q | SUM rises | !CLK&(!A&!B\|A&B) | 214.0 | 130.2 | 13.5 | 328.5 | 172.4 | 9.22 |
| CIN to SUM, window | SUM falls | !CLK&!CLKB&(!A&!B\|A&B) | 370.0 | 114.0 | 11.4 | 539.1 | 160.3 | 10.3 |
| CIN to SUM, window | SUM falls | !CLK&!CLKB&(!A&B\|A&!B) | 407.8 | 109.1 | 13.9 | 594.9 | 154.9 | 12.4 |
| CIN to SUM, window | SUM rises | !CLK&!CLKB&(!A&B\|A&!B) | 406.4 | 122.5 | 32 | 573.4 | 156.8 | 22.7 |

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

max_capacitance of an output behind an inverter keeps every arc's output slew within 1.5 ns at every input slew up to 1.5 ns.

| Output | Corner | max_capacitance (fF) |
|---|---|---|
| COUT | tt_025C_1v80 | 98 |
| COUT | ss_100C_1v60 | 67.5 |
| SUM | tt_025C_1v80 | 98 |
| SUM | ss_100C_1v60 | 68 |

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

The figures below come from the benches of the signoff run of 2026-12-21 (build/signoff/ocftl/spec/values.csv), on the extracted cells.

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
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 7917 | 360 | 2026-12-20 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 8400 | 350 | 2026-12-20 |
