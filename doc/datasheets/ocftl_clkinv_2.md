<!--
---------------------------------------------------------------------------
ocftl_clkinv_2.md  datasheet of ocftl_clkinv_2
---------------------------------------------------------------------------
Written by python/ocftl/datasheet.py (make datasheets); do not edit.
-->

# ocftl_clkinv_2

## 1 Function

ocftl_clkinv_2 is the static inverter that drives the CLKB net of a group of EE-FTL stages. It is fed with CLK | CLKD by the window driver, which needs CLK high for at least 0.35 ns in every reset (doc/window_driver.md, section 3). The cell is 1.84 um wide (4 sites of unithd) and 2.72 um high, 5.0048 um2.

## 2 Pins

The pins are listed below with their capacitance, the larger of the rise and fall charge over swing in the states where the pin leaves the output where it is.

| Pin | Direction | Capacitance tt_025C_1v80 (fF) | Capacitance ss_100C_1v60 (fF) |
|---|---|---|---|
| A | input | 5.91 | 5.78 |
| Y | output |  |  |

## 3 Timing

The arcs below are read from the Liberty at an input slew of 53 ps and a load of 13.25 fF (the third slew and fourth load of the tables). Delays are 50% to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.

| Arc | Edge | Condition | Delay tt_025C_1v80 (ps) | Slew tt_025C_1v80 (ps) | Energy tt_025C_1v80 (fJ) | Delay ss_100C_1v60 (ps) | Slew ss_100C_1v60 (ps) | Energy ss_100C_1v60 (fJ) |
|---|---|---|---|---|---|---|---|---|
| A to Y | Y rises | any | 71.6 | 66.4 | 36.6 | 84.3 | 79.7 | 27.2 |
| A to Y | Y falls | any | 40.5 | 27.0 | -23.8 | 51.2 | 33.0 | -16.3 |

## 4 Load limit

max_capacitance of a static output keeps every arc's output slew within 1.5 ns at every input slew up to 1.5 ns.

| Output | Corner | max_capacitance (fF) |
|---|---|---|
| Y | tt_025C_1v80 | 351 |
| Y | ss_100C_1v60 | 265 |

## 5 Leakage and contention

Leakage is the power from every source at the DC operating point of each resting state.

| State | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| !A | 0.0103 | 0.0247 |
| A | 0.623 | 4.39 |

## 6 Bench figures

The figures below come from the benches of the signoff run of 2026-12-21 (build/signoff/ocftl/spec/values.csv), on the extracted cells.

| Row | tt_025C_1v80 | ss_100C_1v60 | Unit |
|---|---|---|---|
| swing_clkinv_2 | 99.42 | 97.05 | % of vdd |
| clock_overlap | 69.5 | 106.2 | ps |
| window_margin | 93.95 | 228.1 | % |
| window_after_short_reset | 100 | 99.99 | % of the window after a long reset |

## 7 Runs

The Liberty figures come from the characterisation runs below, each an ngspice session on the netlist of signoff extract.

| Corner | Liberty | Transients (all cells) | Time of this cell (s) | Date |
|---|---|---|---|---|
| tt_025C_1v80 | lib/ocftl__tt_025C_1v80.lib | 13502 | 3 | 2026-12-21 |
| ss_100C_1v60 | lib/ocftl__ss_100C_1v60.lib | 13902 | 2 | 2026-12-21 |
