<!--
---------------------------------------------------------------------------
ocftl_fa_2.md  datasheet of ocftl_fa_2
---------------------------------------------------------------------------
Written by python/ocftl/datasheet.py (make datasheets); do not edit.
-->

# ocftl_fa_2

## 1 Function

ocftl_fa_2 is the full adder of ocftl_fa_1 with output inverters of twice the drive, each of two pfets and two nfets in parallel. While CLK is low it gives COUT = maj(A, B, CIN) and SUM = A^B^CIN, and while CLK is high both outputs are 1. Its carry and sum stages are those of ocftl_fa_1, and their outputs are labelled COUT_N and SUM_N. The cell is 11.04 um wide (24 sites of unithd) and 2.72 um high, 30.0288 um2.

The outputs in each phase of the clock are listed below.

| Phase | CLK | CLKB | COUT | SUM |
|---|---|---|---|---|
| Reset | 1 | 0 | 1 | 1 |
| Window | 0 | 0 | A&B\|CIN&(A\|B) | A^B^CIN |
| Hold | 0 | 1 | A&B\|CIN&(A\|B) | A^B^CIN |

In the window a stage whose pull-down is on holds its output at the ratioed level VOL. In the hold phase a stage output that is low is frozen until the next reset, and one that is high can still fall. CLK and CLKB are high together only briefly at the start of reset (doc/window_driver.md, section 2). Every data input must be settled by the end of the window, or move only in the direction that the hold phase allows (the window setup of section 3). CLK must stay high for at least 0.35 ns in every reset, a limit of the window driver (doc/window_driver.md, section 3), and for at least the reset arc of each output at its load (longer than 0.35 ns at max_capacitance at ss).

## 2 Pins

The pins are listed below with their capacitance, the larger of the rise and fall charge over swing in the states where the pin leaves the output where it is.

| Pin | Direction | Capacitance tt_025C_1v80 (fF) | Capacitance ss_100C_1v60 (fF) |
|---|---|---|---|
| A | input | 4.8 | 4.67 |
| B | input | 4.39 | 4.3 |
| CIN | input | 4.43 | 4.34 |
| CLK | input | 6.14 | 5.95 |
| CLKB | input | 6.2 | 6.4 |
| COUT | output |  |  |
| SUM | output |  |  |

## 3 Timing

The arcs below are read from the Liberty at an input slew of 53 ps and a load of 10.00 fF (the third slew and fourth load of the tables). Delays are 50% to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.

| Arc | Edge | Condition | Delay tt_025C_1v80 (ps) | Slew tt_025C_1v80 (ps) | Energy tt_025C_1v80 (fJ) | Delay ss_100C_1v60 (ps) | Slew ss_100C_1v60 (ps) | Energy ss_100C_1v60 (fJ) |
|---|---|---|---|---|---|---|---|---|
| Reset | CLK rises, COUT rises | any | 173.4 | 82.9 | 29.3 | 282.6 | 118.6 | 21 |
| C-Q | CLK falls, COUT falls | any | 421.4 | 99.5 | 23.3 | 592.9 | 135.7 | 18.9 |
| A to COUT, D-Q | COUT rises | !CLK | 196.5 | 98.1 | 46.1 | 296.2 | 134.1 | 33.2 |
| A to COUT, window | COUT falls | !CLK&!CLKB | 349.5 | 100.8 | 14.9 | 483.3 | 137.1 | 12.4 |
| B to COUT, D-Q | COUT rises | !CLK | 191.7 | 95.3 | 43.7 | 290.2 | 128.8 | 31.6 |
| B to COUT, window | COUT falls | !CLK&!CLKB | 333.3 | 100.8 | 14.1 | 462.6 | 137.1 | 11.8 |
| CIN to COUT, D-Q | COUT rises | !CLK | 192.2 | 97.2 | 47.5 | 288.6 | 132.7 | 34.3 |
| CIN to COUT, window | COUT falls | !CLK&!CLKB | 321.8 | 97.8 | 12.1 | 450.4 | 134.1 | 10.4 |
| Reset | CLK rises, SUM rises | any | 153.3 | 78.8 | 31.3 | 245.9 | 107.1 | 22.6 |
| C-Q | CLK falls, SUM falls | any | 485.4 | 115.7 | 6.88 | 708.9 | 165.5 | 8.49 |
| A to SUM, D-Q | SUM rises | !CLK&(!B&!CIN\|B&CIN) | 196.4 | 99.6 | 21.8 | 301.2 | 136.0 | 15.3 |
| A to SUM, window | SUM falls | !CLK&!CLKB&(!B&!CIN\|B&CIN) | 463.3 | 114.5 | 10.4 | 673.3 | 158.4 | 9.69 |
| A to SUM, window | SUM falls | !CLK&!CLKB&(!B&CIN\|B&!CIN) | 492.7 | 109.3 | 16.7 | 716.2 | 152.7 | 14.6 |
| A to SUM, window | SUM rises | !CLK&!CLKB&(!B&CIN\|B&!CIN) | 504.6 | 93.6 | 45.5 | 703.9 | 122.0 | 32 |
| B to SUM, D-Q | SUM rises | !CLK&(!A&!CIN\|A&CIN) | 203.8 | 100.1 | 21 | 315.6 | 136.9 | 14.6 |
| B to SUM, window | SUM falls | !CLK&!CLKB&(!A&!CIN\|A&CIN) | 445.0 | 115.0 | 9.21 | 642.5 | 158.9 | 8.48 |
| B to SUM, window | SUM falls | !CLK&!CLKB&(!A&CIN\|A&!CIN) | 484.4 | 108.1 | 16.4 | 706.3 | 151.2 | 14.4 |
| B to SUM, window | SUM rises | !CLK&!CLKB&(!A&CIN\|A&!CIN) | 487.9 | 96.8 | 45.2 | 682.4 | 127.9 | 31.8 |
| CIN to SUM, D-Q | SUM rises | !CLK&(!A&!B\|A&B) | 203.9 | 100.2 | 21.8 | 317.5 | 137.1 | 15.2 |
| CIN to SUM, window | SUM falls | !CLK&!CLKB&(!A&!B\|A&B) | 430.0 | 114.3 | 10 | 626.6 | 158.3 | 9.33 |
| CIN to SUM, window | SUM falls | !CLK&!CLKB&(!A&B\|A&!B) | 459.0 | 105.1 | 14.8 | 672.6 | 148.2 | 13.3 |
| CIN to SUM, window | SUM rises | !CLK&!CLKB&(!A&B\|A&!B) | 465.0 | 96.2 | 43.9 | 655.4 | 127.3 | 30.9 |

The window setup of each data input is listed below: the least time from the input's edge to the rise of CLKB, with the outputs at their lightest load, since CLKB freezes the stage nodes inside the cell, for CLKB slews of 10 ps, 122 ps and 1.5 ns and an input slew of 122 ps. An edge that the hold phase can still take has no setup.

| Input | Edge | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |
|---|---|---|---|---|---|
| A | rise | tt_025C_1v80 | 316 | 242 | -138 |
| A | rise | ss_100C_1v60 | 413 | 339 | -137 |
| A | fall | tt_025C_1v80 | 106 | 38 | -328 |
| A | fall | ss_100C_1v60 | 116 | 48 | -410 |
| B | rise | tt_025C_1v80 | 304 | 228 | -150 |
| B | rise | ss_100C_1v60 | 399 | 325 | -151 |
| B | fall | tt_025C_1v80 | 92 | 26 | -350 |
| B | fall | ss_100C_1v60 | 98 | 30 | -438 |
| CIN | rise | tt_025C_1v80 | 286 | 212 | -128 |
| CIN | rise | ss_100C_1v60 | 373 | 299 | -135 |
| CIN | fall | tt_025C_1v80 | 72 | 8 | -350 |
| CIN | fall | ss_100C_1v60 | 76 | 10 | -442 |

## 4 Load limit

max_capacitance of an output behind an inverter keeps every arc's output slew within 1.5 ns at every input slew up to 1.5 ns.

| Output | Corner | max_capacitance (fF) |
|---|---|---|
| COUT | tt_025C_1v80 | 200 |
| COUT | ss_100C_1v60 | 139 |
| SUM | tt_025C_1v80 | 199.5 |
| SUM | ss_100C_1v60 | 139.5 |

## 5 Leakage and contention

Leakage is the power from every source at the DC operating point of each resting state.

| State | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| !A&!B&!CIN&!CLK&CLKB | 29118 | 7.25 |
| !A&!B&!CIN&CLK&!CLKB | 0.166 | 1.21 |
| !A&!B&CIN&!CLK&CLKB | 881 | 3.47 |
| !A&!B&CIN&CLK&!CLKB | 0.166 | 1.21 |
| !A&B&!CIN&!CLK&CLKB | 40.9 | 3.37 |
| !A&B&!CIN&CLK&!CLKB | 0.166 | 1.21 |
| !A&B&CIN&!CLK&CLKB | 2725 | 5.05 |
| !A&B&CIN&CLK&!CLKB | 0.166 | 1.21 |
| A&!B&!CIN&!CLK&CLKB | 369 | 3.42 |
| A&!B&!CIN&CLK&!CLKB | 0.166 | 1.21 |
| A&!B&CIN&!CLK&CLKB | 26030 | 5.21 |
| A&!B&CIN&CLK&!CLKB | 0.166 | 1.21 |
| A&B&!CIN&!CLK&CLKB | 29749 | 5.43 |
| A&B&!CIN&CLK&!CLKB | 0.166 | 1.21 |
| A&B&CIN&!CLK&CLKB | 0.253 | 1.68 |
| A&B&CIN&CLK&!CLKB | 0.166 | 1.21 |

In the window a stage whose pull-down is on draws a contention current until CLKB rises. The power of each such state and its charge for each ns of window are listed below, at the DC operating point with X floating. A stage in a window of a few ns draws more, because X stays near its level after reset.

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
| vol_fa_2 | 194.6 | 216.8 | mV |
| swing_fa_2 | 99.98 | 99.97 | % of vdd |
| late_current_fa_2 | 0.00205 | 0.004696 | uA |

## 7 Runs

The Liberty figures come from the characterisation runs below, each an ngspice session on the netlist of signoff extract.

| Corner | Liberty | Transients (all cells) | Time of this cell (s) | Date |
|---|---|---|---|---|
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 13502 | 263 | 2026-12-21 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 13902 | 330 | 2026-12-21 |
