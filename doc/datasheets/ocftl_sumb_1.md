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
| C-Q | CLK falls, SUM_N rises | any | 305.5 | 339.7 | 19.6 | 427.1 | 478.5 | 16.2 |
| Reset | CLK rises, SUM_N falls | any | 56.2 | 56.8 | -1.84 | 101.8 | 115.1 | -1.73 |
| A to SUM_N, D-Q | SUM_N falls | !CLK | 77.9 | 89.1 | -0.523 | 133.1 | 169.8 | 0.113 |
| A to SUM_N, window | SUM_N rises | !CLK&!CLKB | 260.7 | 334.0 | 21.1 | 365.0 | 473.5 | 16.5 |
| B to SUM_N, D-Q | SUM_N falls | !CLK | 83.3 | 89.5 | 0.189 | 144.1 | 170.0 | 0.702 |
| B to SUM_N, window | SUM_N rises | !CLK&!CLKB | 244.0 | 341.0 | 19.4 | 336.1 | 480.7 | 15 |
| C to SUM_N, D-Q | SUM_N falls | !CLK | 84.9 | 89.5 | 0.471 | 148.6 | 170.2 | 0.946 |
| C to SUM_N, window | SUM_N rises | !CLK&!CLKB | 237.7 | 336.0 | 18.5 | 332.2 | 476.4 | 14.5 |
| K_N to SUM_N, D-Q | SUM_N falls | !CLK | 59.6 | 66.6 | -0.329 | 92.8 | 118.5 | -0.129 |
| K_N to SUM_N, window | SUM_N rises | !CLK&!CLKB | 236.7 | 325.4 | 19.2 | 329.4 | 459.1 | 15 |

The window setup of each data input is listed below: the least time from the input's edge to the rise of CLKB, at max_capacitance, for CLKB slews of 10 ps, 122 ps and 1.5 ns and an input slew of 122 ps. An edge that the hold phase can still take has no setup.

| Input | Edge | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |
|---|---|---|---|---|---|
| A | fall | tt_025C_1v80 | 607 | 527 | -97 |
| A | fall | ss_100C_1v60 | 945 | 867 | 53 |
| B | fall | tt_025C_1v80 | 593 | 513 | -121 |
| B | fall | ss_100C_1v60 | 919 | 841 | 21 |
| C | fall | tt_025C_1v80 | 587 | 507 | -125 |
| C | fall | ss_100C_1v60 | 915 | 835 | 19 |
| K_N | fall | tt_025C_1v80 | 569 | 489 | -109 |
| K_N | fall | ss_100C_1v60 | 893 | 813 | 21 |

## 4 Load limit

max_capacitance of a stage output keeps the window 1.3 times the C-Q rise at the benches' 30 ps CLK slew, and the rise slew below 1.5 ns. The window is the window bench's (doc/window_driver.md, section 2).

| Output | Corner | Window (ps) | Load by window (fF) | Load by transition (fF) | max_capacitance (fF) | C-Q rise at max_capacitance (ps) | Margin (%) |
|---|---|---|---|---|---|---|---|
| SUM_N | tt_025C_1v80 | 971 | 18.5 | 32.0 | 18.5 | 733 | 32.5 |
| SUM_N | ss_100C_1v60 | 1611 | 24.5 | 22.0 | 22 | 1122 | 43.6 |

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

The figures below come from the benches of the signoff run of 2026-12-20 (build/signoff/ocftl/spec/values.csv), on the extracted cells.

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
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 3921 | 67 | 2026-12-20 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 3918 | 63 | 2026-12-20 |
