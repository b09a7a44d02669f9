<!--
---------------------------------------------------------------------------
ocftl_inv_1.md  datasheet of ocftl_inv_1
---------------------------------------------------------------------------
Written by python/ocftl/datasheet.py (make datasheets); do not edit.
-->

# ocftl_inv_1

## 1 Function

ocftl_inv_1 is one EE-FTL stage with a pull-down of one nfet. While CLK is low it gives Y = !A, and while CLK is high (reset) it holds Y at 0. CLKB must come from the library's window driver. The cell is 2.30 um wide (5 sites of unithd) and 2.72 um high, 6.256 um2.

The outputs in each phase of the clock are listed below.

| Phase | CLK | CLKB | Y |
|---|---|---|---|
| Reset | 1 | 0 | 0 |
| Window | 0 | 0 | !A |
| Hold | 0 | 1 | !A |

In the window a stage whose pull-down is on holds its output at the ratioed level VOL. In the hold phase a stage output that is low is frozen until the next reset, and one that is high can still fall. CLK and CLKB are high together only briefly at the start of reset (doc/window_driver.md, section 2). Every data input must be settled by the end of the window, or move only in the direction that the hold phase allows (the window setup of section 3). CLK must stay high for at least 0.35 ns in every reset, a limit of the window driver (doc/window_driver.md, section 3), and for at least the reset arc of each output at its load (longer than 0.35 ns at max_capacitance at ss).

## 2 Pins

The pins are listed below with their capacitance, the larger of the rise and fall charge over swing in the states where the pin leaves the output where it is.

| Pin | Direction | Capacitance tt_025C_1v80 (fF) | Capacitance ss_100C_1v60 (fF) |
|---|---|---|---|
| A | input | 1.04 | 1.01 |
| CLK | input | 2.07 | 1.97 |
| CLKB | input | 2.22 | 2.31 |
| Y | output |  |  |

## 3 Timing

The arcs below are read from the Liberty at an input slew of 53 ps and a load of 4.77 fF (the third slew and fourth load of the tables). Delays are 50% to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.

| Arc | Edge | Condition | Delay tt_025C_1v80 (ps) | Slew tt_025C_1v80 (ps) | Energy tt_025C_1v80 (fJ) | Delay ss_100C_1v60 (ps) | Slew ss_100C_1v60 (ps) | Energy ss_100C_1v60 (fJ) |
|---|---|---|---|---|---|---|---|---|
| C-Q | CLK falls, Y rises | any | 179.6 | 213.8 | 15.6 | 217.1 | 255.6 | 11.9 |
| Reset | CLK rises, Y falls | any | 61.4 | 52.0 | -5.75 | 103.0 | 94.0 | -3.57 |
| A to Y, D-Q | Y falls | !CLK | 48.1 | 38.7 | -3.86 | 62.1 | 53.1 | -1.99 |
| A to Y, window | Y rises | !CLK&!CLKB | 130.8 | 213.8 | 15.3 | 153.2 | 255.0 | 10.7 |

The window setup of each data input is listed below: the least time from the input's edge to the rise of CLKB, at max_capacitance, for CLKB slews of 10 ps, 122 ps and 1.5 ns and an input slew of 122 ps. An edge that the hold phase can still take has no setup.

| Input | Edge | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |
|---|---|---|---|---|---|
| A | fall | tt_025C_1v80 | 808 | 728 | -32 |
| A | fall | ss_100C_1v60 | 720 | 642 | -90 |

## 4 Load limit

max_capacitance of a stage output keeps the window 1.3 times the C-Q rise at the benches' 30 ps CLK slew, and every arc's output slew within 1.5 ns at every input slew up to 1.5 ns. The window is the window bench's (doc/window_driver.md, section 2). The load by C-Q slew is the first guess of the transition check, from the C-Q slews at the 10 ps input slew alone (doc/characterisation.md, section 4).

| Output | Corner | Window (ps) | Load by window (fF) | Load by C-Q slew (fF) | max_capacitance (fF) | C-Q rise at max_capacitance (ps) | Margin (%) |
|---|---|---|---|---|---|---|---|
| Y | tt_025C_1v80 | 1968 | 72.0 | 50.5 | 45.5 | 976 | 101.6 |
| Y | ss_100C_1v60 | 3320 | 96.0 | 38.5 | 34 | 964 | 244.3 |

## 5 Leakage and contention

Leakage is the power from every source at the DC operating point of each resting state.

| State | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| !A&!CLK&CLKB | 0.00945 | 0.0182 |
| !A&CLK&!CLKB | 0.122 | 1.01 |
| A&!CLK&CLKB | 0.211 | 1.47 |
| A&CLK&!CLKB | 0.122 | 1.01 |

In the window a stage whose pull-down is on draws a contention current until CLKB rises. The power of each such state and its charge for each ns of window are listed below, at the DC operating point with X floating. A stage in a window of a few ns draws more, because X stays near its level after reset.

| State | tt_025C_1v80 (uW) | tt_025C_1v80 (fC per ns) | ss_100C_1v60 (uW) | ss_100C_1v60 (fC per ns) |
|---|---|---|---|---|
| A&!CLK&!CLKB | 72.0 | 40.0 | 44.9 | 28.0 |

## 6 Bench figures

The figures below come from the benches of the signoff run of 2026-12-21 (build/signoff/ocftl/spec/values.csv), on the extracted cells.

| Row | tt_025C_1v80 | ss_100C_1v60 | Unit |
|---|---|---|---|
| vol_inv_1 | 82.24 | 91.64 | mV |
| swing_inv_1 | 100 | 100 | % of vdd |
| late_current_inv_1 | 0.009402 | 0.005619 | uA |
| window_margin | 93.95 | 228.1 | % |
| chain20_even_stages | 0 | 0 | stages |
| chain20_all_stages | 0 | 0 | stages |

## 7 Runs

The Liberty figures come from the characterisation runs below, each an ngspice session on the netlist of signoff extract.

| Corner | Liberty | Transients (all cells) | Time of this cell (s) | Date |
|---|---|---|---|---|
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 13502 | 7 | 2026-12-21 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 13902 | 7 | 2026-12-21 |
