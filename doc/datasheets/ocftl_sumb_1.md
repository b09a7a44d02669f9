<!--
---------------------------------------------------------------------------
ocftl_sumb_1.md  datasheet of ocftl_sumb_1
---------------------------------------------------------------------------
Written by python/ocftl/datasheet.py (make datasheets); do not edit.
-->

# ocftl_sumb_1

## 1 Function

ocftl_sumb_1 is one EE-FTL stage that gives SUM_N = !((A|B|C)&K_N | A&B&C) while CLK is low and 0 while CLK is high. With K_N taken from the ocftl_carryb_1 stage of the same bit (K_N = !maj(A, B, C)) this is SUM_N = !(A^B^C). SUM_N can rise early in the window and fall again once K_N rises, so it is read only after the window. The cell is 4.60 um wide (10 sites of unithd) and 2.72 um high, 12.512 um2.

The outputs in each phase of the clock are listed below.

| Phase | CLK | CLKB | SUM_N |
|---|---|---|---|
| Reset | 1 | 0 | 0 |
| Window | 0 | 0 | !((A\|B\|C)&K_N\|A&B&C) |
| Hold | 0 | 1 | !((A\|B\|C)&K_N\|A&B&C) |

In the window a stage whose pull-down is on holds its output at the ratioed level VOL. In the hold phase a stage output that is low is frozen until the next reset, and one that is high can still fall. CLK and CLKB are high together only briefly at the start of reset (doc/window_driver.md, section 2). Every data input must be settled by the end of the window, or move only in the direction that the hold phase allows (the window setup of section 3). CLK must stay high for at least 0.35 ns in every reset, a limit of the window driver (doc/window_driver.md, section 3), and for at least the reset arc of each output at its load (longer than 0.35 ns at max_capacitance at ss).

## 2 Pins

The pins are listed below with their capacitance, the larger of the rise and fall charge over swing in the states where the pin leaves the output where it is.

| Pin | Direction | Capacitance tt_025C_1v80 (fF) | Capacitance ss_100C_1v60 (fF) |
|---|---|---|---|
| A | input | 2.37 | 2.31 |
| B | input | 2.04 | 2.01 |
| C | input | 1.94 | 1.88 |
| K_N | input | 1.04 | 1.01 |
| CLK | input | 1.83 | 1.73 |
| CLKB | input | 2.14 | 2.23 |
| SUM_N | output |  |  |

## 3 Timing

The arcs below are read from the Liberty at an input slew of 53 ps and a load of 3.67 fF (the third slew and fourth load of the tables). Delays are 50% to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.

| Arc | Edge | Condition | Delay tt_025C_1v80 (ps) | Slew tt_025C_1v80 (ps) | Energy tt_025C_1v80 (fJ) | Delay ss_100C_1v60 (ps) | Slew ss_100C_1v60 (ps) | Energy ss_100C_1v60 (fJ) |
|---|---|---|---|---|---|---|---|---|
| C-Q | CLK falls, SUM_N rises | any | 336.3 | 385.0 | 21.3 | 429.8 | 480.2 | 16.2 |
| Reset | CLK rises, SUM_N falls | any | 59.9 | 61.3 | -3.36 | 99.1 | 111.0 | -1.72 |
| A to SUM_N, D-Q | SUM_N falls | !CLK | 82.8 | 99.2 | -1.69 | 126.0 | 171.5 | 0.037 |
| A to SUM_N, window | SUM_N rises | !CLK&!CLKB | 285.4 | 376.1 | 21.4 | 362.0 | 469.4 | 15.6 |
| B to SUM_N, D-Q | SUM_N falls | !CLK | 88.8 | 100.5 | -1.93 | 138.1 | 174.0 | -0.0996 |
| B to SUM_N, window | SUM_N rises | !CLK&!CLKB | 263.5 | 379.4 | 20.8 | 326.4 | 472.1 | 14.9 |
| C to SUM_N, D-Q | SUM_N falls | !CLK | 90.4 | 100.8 | -1.16 | 142.6 | 174.7 | 0.53 |
| C to SUM_N, window | SUM_N rises | !CLK&!CLKB | 258.5 | 384.4 | 19.5 | 324.4 | 478.6 | 14 |
| K_N to SUM_N, D-Q | SUM_N falls | !CLK | 63.5 | 71.5 | -1.91 | 89.7 | 115.0 | -0.377 |
| K_N to SUM_N, window | SUM_N rises | !CLK&!CLKB | 276.8 | 384.4 | 20.7 | 347.4 | 478.8 | 15 |

The window setup of each data input is listed below: the least time from the input's edge to the rise of CLKB, at max_capacitance, for CLKB slews of 10 ps, 122 ps and 1.5 ns and an input slew of 122 ps. An edge that the hold phase can still take has no setup.

| Input | Edge | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |
|---|---|---|---|---|---|
| A | fall | tt_025C_1v80 | 873 | 791 | 7 |
| A | fall | ss_100C_1v60 | 800 | 720 | -32 |
| B | fall | tt_025C_1v80 | 885 | 803 | -3 |
| B | fall | ss_100C_1v60 | 798 | 716 | -52 |
| C | fall | tt_025C_1v80 | 883 | 801 | -7 |
| C | fall | ss_100C_1v60 | 796 | 716 | -54 |
| K_N | fall | tt_025C_1v80 | 889 | 807 | 17 |
| K_N | fall | ss_100C_1v60 | 812 | 732 | -24 |

## 4 Load limit

max_capacitance of a stage output keeps the window 1.3 times the C-Q rise at the benches' 30 ps CLK slew, and every arc's output slew within 1.5 ns at every input slew up to 1.5 ns. The window is the window bench's (doc/window_driver.md, section 2). The load by C-Q slew is the first guess of the transition check, from the C-Q slews at the 10 ps input slew alone (doc/characterisation.md, section 4).

| Output | Corner | Window (ps) | Load by window (fF) | Load by C-Q slew (fF) | max_capacitance (fF) | C-Q rise at max_capacitance (ps) | Margin (%) |
|---|---|---|---|---|---|---|---|
| SUM_N | tt_025C_1v80 | 1968 | 43.5 | 30.5 | 27 | 1010 | 94.9 |
| SUM_N | ss_100C_1v60 | 3320 | 56.5 | 21.0 | 18 | 1008 | 229.5 |

## 5 Leakage and contention

Leakage is the power from every source at the DC operating point of each resting state.

| State | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| !A&!B&!C&!K_N&!CLK&CLKB | 0.0101 | 0.0202 |
| !A&!B&!C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&!B&!C&K_N&!CLK&CLKB | 0.014 | 0.0382 |
| !A&!B&!C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&!B&C&!K_N&!CLK&CLKB | 0.0101 | 0.0224 |
| !A&!B&C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&!B&C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| !A&!B&C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&B&!C&!K_N&!CLK&CLKB | 0.0101 | 0.0229 |
| !A&B&!C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&B&!C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| !A&B&!C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&B&C&!K_N&!CLK&CLKB | 0.0101 | 0.0256 |
| !A&B&C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&B&C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| !A&B&C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&!B&!C&!K_N&!CLK&CLKB | 0.0123 | 0.0275 |
| A&!B&!C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&!B&!C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| A&!B&!C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&!B&C&!K_N&!CLK&CLKB | 0.0123 | 0.0296 |
| A&!B&C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&!B&C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| A&!B&C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&B&!C&!K_N&!CLK&CLKB | 0.0139 | 0.0344 |
| A&B&!C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&B&!C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| A&B&!C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&B&C&!K_N&!CLK&CLKB | 0.0293 | 0.2 |
| A&B&C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&B&C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| A&B&C&K_N&CLK&!CLKB | 0.0309 | 0.179 |

In the window a stage whose pull-down is on draws a contention current until CLKB rises. The power of each such state and its charge for each ns of window are listed below, at the DC operating point with X floating. A stage in a window of a few ns draws more, because X stays near its level after reset.

| State | tt_025C_1v80 (uW) | tt_025C_1v80 (fC per ns) | ss_100C_1v60 (uW) | ss_100C_1v60 (fC per ns) |
|---|---|---|---|---|
| !A&!B&C&K_N&!CLK&!CLKB | 43.5 | 24.2 | 26.2 | 16.4 |
| !A&B&!C&K_N&!CLK&!CLKB | 43.5 | 24.2 | 26.2 | 16.4 |
| !A&B&C&K_N&!CLK&!CLKB | 44.5 | 24.7 | 26.8 | 16.8 |
| A&!B&!C&K_N&!CLK&!CLKB | 43.5 | 24.2 | 26.2 | 16.4 |
| A&!B&C&K_N&!CLK&!CLKB | 44.5 | 24.7 | 26.8 | 16.8 |
| A&B&!C&K_N&!CLK&!CLKB | 44.5 | 24.7 | 26.8 | 16.8 |
| A&B&C&!K_N&!CLK&!CLKB | 41.6 | 23.1 | 24.9 | 15.6 |
| A&B&C&K_N&!CLK&!CLKB | 45.7 | 25.4 | 27.6 | 17.3 |

## 6 Bench figures

The figures below come from the benches of the signoff run of 2026-12-21 (build/signoff/ocftl/spec/values.csv), on the extracted cells.

| Row | tt_025C_1v80 | ss_100C_1v60 | Unit |
|---|---|---|---|
| vol_sumb_1 | 160.2 | 185.6 | mV |
| swing_sumb_1 | 99.97 | 99.97 | % of vdd |
| late_current_sumb_1 | 0.003553 | 0.01017 | uA |
| rca16_function | 0 | 0 | bits |

## 7 Runs

The Liberty figures come from the characterisation runs below, each an ngspice session on the netlist of signoff extract.

| Corner | Liberty | Transients (all cells) | Time of this cell (s) | Date |
|---|---|---|---|---|
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 13502 | 98 | 2026-12-21 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 13902 | 96 | 2026-12-21 |
