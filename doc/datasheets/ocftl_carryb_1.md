<!--
---------------------------------------------------------------------------
ocftl_carryb_1.md  datasheet of ocftl_carryb_1
---------------------------------------------------------------------------
Written by python/ocftl/datasheet.py (make datasheets); do not edit.
-->

# ocftl_carryb_1

## 1 Function

ocftl_carryb_1 is one EE-FTL stage with a mirror-carry pull-down. While CLK is low it gives COUT_N = !maj(A, B, C), and while CLK is high (reset) it holds COUT_N at 0. By the self-duality of the majority function a chain of these stages with the operands of every other bit inverted is a ripple carry with no inverter between bits (OCFTL adder cells: architecture, section 1.5). The cell is 4.60 um wide (10 sites of unithd) and 2.72 um high, 12.512 um2.

The outputs in each phase of the clock are listed below.

| Phase | CLK | CLKB | COUT_N |
|---|---|---|---|
| Reset | 1 | 0 | 0 |
| Window | 0 | 0 | !(A&B\|C&(A\|B)) |
| Hold | 0 | 1 | !(A&B\|C&(A\|B)) |

In the window a stage whose pull-down is on holds its output at the ratioed level VOL. In the hold phase a stage output that is low is frozen until the next reset, and one that is high can still fall. CLK and CLKB are high together only briefly at the start of reset (doc/window_driver.md, section 2). Every data input must be settled by the end of the window, or move only in the direction that the hold phase allows (the window setup of section 3). CLK must stay high for at least 0.35 ns in every reset, a limit of the window driver (doc/window_driver.md, section 3), and for at least the reset arc of each output at its load (longer than 0.35 ns at max_capacitance at ss).

## 2 Pins

The pins are listed below with their capacitance, the larger of the rise and fall charge over swing in the states where the pin leaves the output where it is.

| Pin | Direction | Capacitance tt_025C_1v80 (fF) | Capacitance ss_100C_1v60 (fF) |
|---|---|---|---|
| A | input | 2.28 | 2.22 |
| B | input | 1.92 | 1.86 |
| C | input | 1.07 | 1.04 |
| CLK | input | 2.07 | 1.97 |
| CLKB | input | 2.23 | 2.33 |
| COUT_N | output |  |  |

## 3 Timing

The arcs below are read from the Liberty at an input slew of 53 ps and a load of 4.61 fF (the third slew and fourth load of the tables). Delays are 50% to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.

| Arc | Edge | Condition | Delay tt_025C_1v80 (ps) | Slew tt_025C_1v80 (ps) | Energy tt_025C_1v80 (fJ) | Delay ss_100C_1v60 (ps) | Slew ss_100C_1v60 (ps) | Energy ss_100C_1v60 (fJ) |
|---|---|---|---|---|---|---|---|---|
| C-Q | CLK falls, COUT_N rises | any | 243.0 | 276.5 | 22 | 300.6 | 335.7 | 17 |
| Reset | CLK rises, COUT_N falls | any | 66.3 | 67.4 | -4.32 | 112.5 | 126.1 | -2.42 |
| A to COUT_N, D-Q | COUT_N falls | !CLK | 77.4 | 87.0 | -1.43 | 117.1 | 153.5 | 0.729 |
| A to COUT_N, window | COUT_N rises | !CLK&!CLKB | 191.7 | 276.1 | 22.4 | 227.2 | 334.8 | 16 |
| B to COUT_N, D-Q | COUT_N falls | !CLK | 77.6 | 79.4 | -0.686 | 118.2 | 139.2 | 1.32 |
| B to COUT_N, window | COUT_N rises | !CLK&!CLKB | 174.7 | 276.2 | 20.2 | 204.9 | 335.0 | 14.4 |
| C to COUT_N, D-Q | COUT_N falls | !CLK | 72.3 | 88.0 | -0.79 | 106.8 | 154.7 | 1.16 |
| C to COUT_N, window | COUT_N rises | !CLK&!CLKB | 163.7 | 263.4 | 19 | 189.6 | 318.4 | 13.3 |

The window setup of each data input is listed below: the least time from the input's edge to the rise of CLKB, at max_capacitance, for CLKB slews of 10 ps, 122 ps and 1.5 ns and an input slew of 122 ps. An edge that the hold phase can still take has no setup.

| Input | Edge | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |
|---|---|---|---|---|---|
| A | fall | tt_025C_1v80 | 801 | 719 | -75 |
| A | fall | ss_100C_1v60 | 699 | 619 | -149 |
| B | fall | tt_025C_1v80 | 797 | 715 | -89 |
| B | fall | ss_100C_1v60 | 689 | 609 | -165 |
| C | fall | tt_025C_1v80 | 733 | 653 | -119 |
| C | fall | ss_100C_1v60 | 623 | 545 | -203 |

## 4 Load limit

max_capacitance of a stage output keeps the window 1.3 times the C-Q rise at the benches' 30 ps CLK slew, and every arc's output slew within 1.5 ns at every input slew up to 1.5 ns. The window is the window bench's (doc/window_driver.md, section 2). The load by C-Q slew is the first guess of the transition check, from the C-Q slews at the 10 ps input slew alone (doc/characterisation.md, section 4).

| Output | Corner | Window (ps) | Load by window (fF) | Load by C-Q slew (fF) | max_capacitance (fF) | C-Q rise at max_capacitance (ps) | Margin (%) |
|---|---|---|---|---|---|---|---|
| COUT_N | tt_025C_1v80 | 1968 | 69.0 | 48.5 | 42.5 | 982 | 100.4 |
| COUT_N | ss_100C_1v60 | 3320 | 92.5 | 36.0 | 31 | 975 | 240.4 |

## 5 Leakage and contention

Leakage is the power from every source at the DC operating point of each resting state.

| State | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| !A&!B&!C&!CLK&CLKB | 0.0117 | 0.0221 |
| !A&!B&!C&CLK&!CLKB | 0.122 | 1.01 |
| !A&!B&C&!CLK&CLKB | 0.0176 | 0.0364 |
| !A&!B&C&CLK&!CLKB | 0.122 | 1.01 |
| !A&B&!C&!CLK&CLKB | 0.0118 | 0.0273 |
| !A&B&!C&CLK&!CLKB | 0.122 | 1.01 |
| !A&B&C&!CLK&CLKB | 0.211 | 1.47 |
| !A&B&C&CLK&!CLKB | 0.122 | 1.01 |
| A&!B&!C&!CLK&CLKB | 0.0157 | 0.0313 |
| A&!B&!C&CLK&!CLKB | 0.122 | 1.01 |
| A&!B&C&!CLK&CLKB | 0.211 | 1.47 |
| A&!B&C&CLK&!CLKB | 0.122 | 1.01 |
| A&B&!C&!CLK&CLKB | 0.211 | 1.47 |
| A&B&!C&CLK&!CLKB | 0.122 | 1.01 |
| A&B&C&!CLK&CLKB | 0.211 | 1.47 |
| A&B&C&CLK&!CLKB | 0.122 | 1.01 |

In the window a stage whose pull-down is on draws a contention current until CLKB rises. The power of each such state and its charge for each ns of window are listed below, at the DC operating point with X floating. A stage in a window of a few ns draws more, because X stays near its level after reset.

| State | tt_025C_1v80 (uW) | tt_025C_1v80 (fC per ns) | ss_100C_1v60 (uW) | ss_100C_1v60 (fC per ns) |
|---|---|---|---|---|
| !A&B&C&!CLK&!CLKB | 67.1 | 37.3 | 41.4 | 25.9 |
| A&!B&C&!CLK&!CLKB | 67.1 | 37.3 | 41.4 | 25.9 |
| A&B&!C&!CLK&!CLKB | 67.1 | 37.3 | 41.4 | 25.9 |
| A&B&C&!CLK&!CLKB | 72.8 | 40.4 | 45.4 | 28.4 |

## 6 Bench figures

The figures below come from the benches of the signoff run of 2026-12-21 (build/signoff/ocftl/spec/values.csv), on the extracted cells.

| Row | tt_025C_1v80 | ss_100C_1v60 | Unit |
|---|---|---|---|
| vol_carryb_1 | 158.5 | 180.6 | mV |
| swing_carryb_1 | 99.99 | 99.99 | % of vdd |
| late_current_carryb_1 | 0.01356 | 0.007548 | uA |
| rca16_function | 0 | 0 | bits |

## 7 Runs

The Liberty figures come from the characterisation runs below, each an ngspice session on the netlist of signoff extract.

| Corner | Liberty | Transients (all cells) | Time of this cell (s) | Date |
|---|---|---|---|---|
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 13502 | 48 | 2026-12-21 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 13902 | 44 | 2026-12-21 |
