<!--
---------------------------------------------------------------------------
ocftl_sumb_1.md  datasheet of ocftl_sumb_1
---------------------------------------------------------------------------
Written by python/ocftl/datasheet.py (make datasheets); do not edit.
-->

# ocftl_sumb_1

## 1 Function

ocftl_sumb_1 is one EE-FTL stage that gives SUM_N = !((A|B|C)&K_N | A&B&C) while CLK is low and 0 while CLK is high. With K_N taken from the ocftl_carryb_1 stage of the same bit (K_N = !maj(A, B, C)) this is SUM_N = !(A^B^C). SUM_N can rise early in the window and fall again once K_N rises, so it is read only after the window. The cell is 5.06 um wide (11 sites of unithd) and 2.72 um high, 13.7632 um2.

The outputs in each phase of the clock are listed below.

| Phase | CLK | CLKB | SUM_N |
|---|---|---|---|
| Reset | 1 | 0 | 0 |
| Window | 0 | 0 | !((A\|B\|C)&K_N\|A&B&C) |
| Hold | 0 | 1 | !((A\|B\|C)&K_N\|A&B&C) |

In the window a stage whose pull-down is on holds its output at the ratioed level VOL. In the hold phase a stage output that is low is frozen until the next reset, and one that is high can still fall. CLK and CLKB are never high together. Every data input must be settled by the end of the window, or move only in the direction that the hold phase allows (the window setup of section 3). CLK must stay high for at least 0.35 ns in every reset, a limit of the window driver (doc/window_driver.md, section 3).

## 2 Pins

The pins are listed below with their capacitance, the larger of the rise and fall charge over swing in the states where the pin leaves the output where it is.

| Pin | Direction | Capacitance tt_025C_1v80 (fF) | Capacitance ss_100C_1v60 (fF) |
|---|---|---|---|
| A | input | 2.52 | 2.46 |
| B | input | 2.02 | 1.99 |
| C | input | 1.96 | 1.9 |
| K_N | input | 1.04 | 1.01 |
| CLK | input | 1.84 | 1.74 |
| CLKB | input | 2.13 | 2.22 |
| SUM_N | output |  |  |

## 3 Timing

The arcs below are read from the Liberty at an input slew of 53 ps and a load of 3.04 fF (the third slew and fourth load of the tables). Delays are 50% to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.

| Arc | Edge | Condition | Delay tt_025C_1v80 (ps) | Slew tt_025C_1v80 (ps) | Energy tt_025C_1v80 (fJ) | Delay ss_100C_1v60 (ps) | Slew ss_100C_1v60 (ps) | Energy ss_100C_1v60 (fJ) |
|---|---|---|---|---|---|---|---|---|
| C-Q | CLK falls, SUM_N rises | any | 305.5 | 339.7 | 19.6 | 417.6 | 464.5 | 15.9 |
| Reset | CLK rises, SUM_N falls | any | 56.2 | 57.4 | -1.84 | 99.6 | 113.6 | -1.43 |
| A to SUM_N, D-Q | SUM_N falls | !CLK | 77.9 | 92.5 | -0.523 | 129.4 | 180.5 | 0.328 |
| A to SUM_N, window | SUM_N rises | !CLK&!CLKB | 260.7 | 334.0 | 21.1 | 356.6 | 459.6 | 16.3 |
| B to SUM_N, D-Q | SUM_N falls | !CLK | 83.3 | 93.1 | 0.189 | 140.4 | 180.7 | 0.917 |
| B to SUM_N, window | SUM_N rises | !CLK&!CLKB | 244.0 | 341.0 | 19.4 | 327.8 | 466.7 | 14.7 |
| C to SUM_N, D-Q | SUM_N falls | !CLK | 84.9 | 93.2 | 0.471 | 144.9 | 181.3 | 1.16 |
| C to SUM_N, window | SUM_N rises | !CLK&!CLKB | 237.7 | 338.9 | 18.5 | 324.0 | 463.0 | 14.2 |
| K_N to SUM_N, D-Q | SUM_N falls | !CLK | 59.6 | 66.6 | -0.329 | 90.5 | 117.6 | 0.116 |
| K_N to SUM_N, window | SUM_N rises | !CLK&!CLKB | 236.7 | 325.4 | 19.2 | 321.2 | 445.7 | 14.7 |

The window setup of each data input is listed below: the least time from the input's edge to the rise of CLKB, at max_capacitance, for CLKB slews of 10 ps, 122 ps and 1.5 ns and an input slew of 122 ps. An edge that the hold phase can still take has no setup.

| Input | Edge | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |
|---|---|---|---|---|---|
| A | fall | tt_025C_1v80 | 607 | 527 | -97 |
| A | fall | ss_100C_1v60 | 826 | 746 | -16 |
| B | fall | tt_025C_1v80 | 593 | 513 | -121 |
| B | fall | ss_100C_1v60 | 800 | 720 | -50 |
| C | fall | tt_025C_1v80 | 587 | 507 | -125 |
| C | fall | ss_100C_1v60 | 794 | 716 | -52 |
| K_N | fall | tt_025C_1v80 | 569 | 489 | -109 |
| K_N | fall | ss_100C_1v60 | 776 | 696 | -44 |

## 4 Load limit

max_capacitance of a stage output keeps the window 1.3 times the C-Q rise at the benches' 30 ps CLK slew, and every arc's output slew within 1.5 ns at every input slew up to 1.5 ns. The window is the window bench's (doc/window_driver.md, section 2). The load by C-Q slew is the first guess of the transition check, from the C-Q slews at the 10 ps input slew alone (doc/characterisation.md, section 4).

| Output | Corner | Window (ps) | Load by window (fF) | Load by C-Q slew (fF) | max_capacitance (fF) | C-Q rise at max_capacitance (ps) | Margin (%) |
|---|---|---|---|---|---|---|---|
| SUM_N | tt_025C_1v80 | 971 | 18.5 | 32.0 | 18.5 | 733 | 32.5 |
| SUM_N | ss_100C_1v60 | 1611 | 24.5 | 22.0 | 19 | 1007 | 59.9 |

## 5 Leakage and contention

Leakage is the power from every source at the DC operating point of each resting state.

| State | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| !A&!B&!C&!K_N&!CLK&CLKB | 0.0101 | 0.0222 |
| !A&!B&!C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&!B&!C&K_N&!CLK&CLKB | 0.014 | 0.0418 |
| !A&!B&!C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&!B&C&!K_N&!CLK&CLKB | 0.0101 | 0.0241 |
| !A&!B&C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&!B&C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| !A&!B&C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&B&!C&!K_N&!CLK&CLKB | 0.0101 | 0.0246 |
| !A&B&!C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&B&!C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| !A&B&!C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&B&C&!K_N&!CLK&CLKB | 0.0101 | 0.0272 |
| !A&B&C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| !A&B&C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| !A&B&C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&!B&!C&!K_N&!CLK&CLKB | 0.0123 | 0.0291 |
| A&!B&!C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&!B&!C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| A&!B&!C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&!B&C&!K_N&!CLK&CLKB | 0.0123 | 0.0312 |
| A&!B&C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&!B&C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| A&!B&C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&B&!C&!K_N&!CLK&CLKB | 0.0139 | 0.036 |
| A&B&!C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&B&!C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| A&B&!C&K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&B&C&!K_N&!CLK&CLKB | 0.0293 | 0.2 |
| A&B&C&!K_N&CLK&!CLKB | 0.0309 | 0.179 |
| A&B&C&K_N&!CLK&CLKB | 0.0293 | 0.2 |
| A&B&C&K_N&CLK&!CLKB | 0.0309 | 0.179 |

In the window a stage whose pull-down is on draws a contention current until CLKB rises. The power of each such state and its charge for each ns of window are listed below.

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
| vol_sumb_1 | 164.4 | 192.4 | mV |
| swing_sumb_1 | 99.95 | 99.94 | % of vdd |
| late_current_sumb_1 | 0.001033 | 0.01843 | uA |
| rca16_function | 0 | 0 | bits |

## 7 Runs

The Liberty figures come from the characterisation runs below, each an ngspice session on the netlist of signoff extract.

| Corner | Liberty | Transients (all cells) | Time of this cell (s) | Date |
|---|---|---|---|---|
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 7917 | 170 | 2026-12-20 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 8400 | 180 | 2026-12-20 |
