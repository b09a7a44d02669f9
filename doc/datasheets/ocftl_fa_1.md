<!--
---------------------------------------------------------------------------
ocftl_fa_1.md  datasheet of ocftl_fa_1
---------------------------------------------------------------------------
Written by python/ocftl/datasheet.py (make datasheets); do not edit.
-->

# ocftl_fa_1

## 1 Function

ocftl_fa_1 is a full adder built from a carry stage and a sum stage, each followed by a static inverter. While CLK is low it gives COUT = maj(A, B, CIN) and SUM = A^B^CIN, and while CLK is high both outputs are 1. The inner stage outputs are labelled COUT_N and SUM_N. A drop-in cell for a lone adder bit, it is slower in a ripple carry than a chain of ocftl_carryb_1 stages. The cell is 10.12 um wide (22 sites of unithd) and 2.72 um high, 27.5264 um2.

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
| CIN | input | 4.25 | 4.16 |
| CLK | input | 5.93 | 5.74 |
| CLKB | input | 6.02 | 6.21 |
| COUT | output |  |  |
| SUM | output |  |  |

## 3 Timing

The arcs below are read from the Liberty at an input slew of 53 ps and a load of 7.05 fF (the third slew and fourth load of the tables). Delays are 50% to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.

| Arc | Edge | Condition | Delay tt_025C_1v80 (ps) | Slew tt_025C_1v80 (ps) | Energy tt_025C_1v80 (fJ) | Delay ss_100C_1v60 (ps) | Slew ss_100C_1v60 (ps) | Energy ss_100C_1v60 (fJ) |
|---|---|---|---|---|---|---|---|---|
| Reset | CLK rises, COUT rises | any | 181.1 | 106.9 | 20.9 | 287.3 | 139.7 | 14.9 |
| C-Q | CLK falls, COUT falls | any | 395.1 | 107.9 | 20.4 | 555.7 | 149.0 | 17.2 |
| A to COUT, D-Q | COUT rises | !CLK | 207.3 | 128.4 | 33.8 | 306.5 | 168.7 | 24.9 |
| A to COUT, window | COUT falls | !CLK&!CLKB | 331.3 | 109.2 | 14.4 | 459.4 | 150.4 | 11.9 |
| B to COUT, D-Q | COUT rises | !CLK | 201.8 | 126.3 | 31.7 | 298.8 | 163.9 | 23.4 |
| B to COUT, window | COUT falls | !CLK&!CLKB | 315.8 | 109.2 | 13.6 | 439.3 | 150.5 | 11.2 |
| CIN to COUT, D-Q | COUT rises | !CLK | 203.0 | 127.2 | 35.2 | 298.5 | 166.5 | 26 |
| CIN to COUT, window | COUT falls | !CLK&!CLKB | 304.5 | 106.4 | 11.6 | 426.9 | 147.3 | 9.85 |
| Reset | CLK rises, SUM rises | any | 162.9 | 104.8 | 22.7 | 252.8 | 133.3 | 16.3 |
| C-Q | CLK falls, SUM falls | any | 455.4 | 122.4 | 8 | 664.4 | 174.7 | 9.07 |
| A to SUM, D-Q | SUM rises | !CLK&(!B&!CIN\|B&CIN) | 203.5 | 128.3 | 14.1 | 304.2 | 167.7 | 9.97 |
| A to SUM, window | SUM falls | !CLK&!CLKB&(!B&!CIN\|B&CIN) | 432.5 | 119.3 | 11.4 | 629.0 | 166.5 | 10.2 |
| A to SUM, window | SUM falls | !CLK&!CLKB&(!B&CIN\|B&!CIN) | 456.4 | 115.1 | 14.7 | 662.7 | 162.1 | 12.9 |
| A to SUM, window | SUM rises | !CLK&!CLKB&(!B&CIN\|B&!CIN) | 452.4 | 119.8 | 35 | 630.5 | 150.3 | 25.1 |
| B to SUM, D-Q | SUM rises | !CLK&(!A&!CIN\|A&CIN) | 210.9 | 128.9 | 13.4 | 318.6 | 168.8 | 9.3 |
| B to SUM, window | SUM falls | !CLK&!CLKB&(!A&!CIN\|A&CIN) | 415.5 | 119.9 | 10.2 | 599.4 | 167.1 | 8.97 |
| B to SUM, window | SUM falls | !CLK&!CLKB&(!A&CIN\|A&!CIN) | 448.9 | 113.9 | 14.4 | 653.8 | 160.8 | 12.6 |
| B to SUM, window | SUM rises | !CLK&!CLKB&(!A&CIN\|A&!CIN) | 436.3 | 122.1 | 34.7 | 609.4 | 155.2 | 24.8 |
| CIN to SUM, D-Q | SUM rises | !CLK&(!A&!B\|A&B) | 211.0 | 129.0 | 14.2 | 320.5 | 169.0 | 9.83 |
| CIN to SUM, window | SUM falls | !CLK&!CLKB&(!A&!B\|A&B) | 400.3 | 119.1 | 10.7 | 583.4 | 166.4 | 9.56 |
| CIN to SUM, window | SUM falls | !CLK&!CLKB&(!A&B\|A&!B) | 423.1 | 111.0 | 13 | 619.3 | 157.7 | 11.6 |
| CIN to SUM, window | SUM rises | !CLK&!CLKB&(!A&B\|A&!B) | 418.8 | 121.7 | 33.5 | 589.6 | 154.9 | 24 |

The window setup of each data input is listed below: the least time from the input's edge to the rise of CLKB, with the outputs at their lightest load, since CLKB freezes the stage nodes inside the cell, for CLKB slews of 10 ps, 122 ps and 1.5 ns and an input slew of 122 ps. An edge that the hold phase can still take has no setup.

| Input | Edge | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |
|---|---|---|---|---|---|
| A | rise | tt_025C_1v80 | 259 | 187 | -165 |
| A | rise | ss_100C_1v60 | 340 | 268 | -176 |
| A | fall | tt_025C_1v80 | 78 | 16 | -338 |
| A | fall | ss_100C_1v60 | 86 | 20 | -426 |
| B | rise | tt_025C_1v80 | 247 | 175 | -175 |
| B | rise | ss_100C_1v60 | 328 | 256 | -188 |
| B | fall | tt_025C_1v80 | 64 | 4 | -360 |
| B | fall | ss_100C_1v60 | 66 | 4 | -454 |
| CIN | rise | tt_025C_1v80 | 233 | 163 | -153 |
| CIN | rise | ss_100C_1v60 | 306 | 234 | -172 |
| CIN | fall | tt_025C_1v80 | 46 | -12 | -362 |
| CIN | fall | ss_100C_1v60 | 46 | -14 | -458 |

## 4 Load limit

max_capacitance of an output behind an inverter keeps every arc's output slew within 1.5 ns at every input slew up to 1.5 ns.

| Output | Corner | max_capacitance (fF) |
|---|---|---|
| COUT | tt_025C_1v80 | 99.5 |
| COUT | ss_100C_1v60 | 68.5 |
| SUM | tt_025C_1v80 | 99.5 |
| SUM | ss_100C_1v60 | 69.5 |

## 5 Leakage and contention

Leakage is the power from every source at the DC operating point of each resting state.

| State | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| !A&!B&!CIN&!CLK&CLKB | 14559 | 3.66 |
| !A&!B&!CIN&CLK&!CLKB | 0.159 | 1.2 |
| !A&!B&CIN&!CLK&CLKB | 440 | 1.85 |
| !A&!B&CIN&CLK&!CLKB | 0.159 | 1.2 |
| !A&B&!CIN&!CLK&CLKB | 20.5 | 1.8 |
| !A&B&!CIN&CLK&!CLKB | 0.159 | 1.2 |
| !A&B&CIN&!CLK&CLKB | 1362 | 3.27 |
| !A&B&CIN&CLK&!CLKB | 0.159 | 1.2 |
| A&!B&!CIN&!CLK&CLKB | 184 | 1.83 |
| A&!B&!CIN&CLK&!CLKB | 0.159 | 1.2 |
| A&!B&CIN&!CLK&CLKB | 13015 | 3.36 |
| A&!B&CIN&CLK&!CLKB | 0.159 | 1.2 |
| A&B&!CIN&!CLK&CLKB | 14875 | 3.47 |
| A&B&!CIN&CLK&!CLKB | 0.159 | 1.2 |
| A&B&CIN&!CLK&CLKB | 0.247 | 127206 |
| A&B&CIN&CLK&!CLKB | 0.159 | 1.2 |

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
| vol_fa_1_carry | 193.9 | 216.4 | mV |
| vol_fa_1_sum | 171.7 | 186.9 | mV |
| swing_fa_1 | 99.98 | 99.97 | % of vdd |
| late_current_fa_1 | 0.001327 | 0.04681 | uA |

## 7 Runs

The Liberty figures come from the characterisation runs below, each an ngspice session on the netlist of signoff extract.

| Corner | Liberty | Transients (all cells) | Time of this cell (s) | Date |
|---|---|---|---|---|
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 13502 | 235 | 2026-12-21 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 13902 | 242 | 2026-12-21 |
