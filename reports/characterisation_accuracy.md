<!--
---------------------------------------------------------------------------
characterisation_accuracy.md  characteriser against its reference run
---------------------------------------------------------------------------
Written by python/ocftl/charcompare.py; do not edit.
-->

# Characterisation accuracy

The reference is the characteriser of commit 8d21e67, the method before the two-core budget, with reports/characterisation_reference.patch applied: every transient steps at most 2 ps, the setup searches halve their bracket 14 times (0.4 to 0.7 ps, where 10 halvings leave 2 to 11 ps, too coarse to judge a 5 ps limit), and each run records its side-state probes and both phases of each D-Q entry. Three transients of ocftl_inv_1 and ocftl_carryb_1 stopped at 2 ps with "timestep too small" at a ramp corner, so the patch runs such a transient again at 1.9 ps, and those two cells' sessions were run again with it. It ran on 2026-12-20 on the 8 cores of this machine, six sessions at once, in 44 minutes and 15 more for the sessions run again.

The new run is the characteriser of commit 4283969 (`python -m ocftl.char --corner tt_025C_1v80 --corner ss_100C_1v60`, 8 sessions at once, 153 s), on the same extracted netlists, those of `make library` at 8d21e67.

Each figure is compared entry by entry, and an entry passes within the larger of its limits: delay 1% or 1 ps, slew 1% or 1 ps, constraint 5 ps, energy 3% or 0.1 fJ, capacitance 3%, leakage 3%. The table below gives the worst entry of each kind for each cell and corner, with its share of the limit (1.00 is at the limit).

A D-Q entry takes the slower of the window and the hold phase. Where the two lie within a fraction of a picosecond in delay, the runs can take different ones, whose slews differ by up to 17%, so the slew and energy of such an entry are compared with the reference's figures of the phase that the new run took. Where max_capacitance differs, the reference's tables are read at the new run's loads, straight between its own, as a timing tool reads them. The notes at the end list both.

| Cell | Corner | Kind | Entries | Worst entry | Reference | New | Share |
|---|---|---|---|---|---|---|---|
| ocftl_carryb_1 | tt_025C_1v80 | delay | 392 | ocftl_carryb_1 B->COUT_N when !CLK&!CLKB rise delay [7,4] | 73.85 ps | 73.65 ps | 0.20 |
| ocftl_carryb_1 | tt_025C_1v80 | slew | 392 | ocftl_carryb_1 C->COUT_N when !CLK&!CLKB rise slew [6,2] | 230.5 ps | 231.5 ps | 0.44 |
| ocftl_carryb_1 | tt_025C_1v80 | constraint | 27 | ocftl_carryb_1 C fall_constraint [3,1] | -190.1 ps | -186.7 ps | 0.66 |
| ocftl_carryb_1 | tt_025C_1v80 | energy | 476 | ocftl_carryb_1 CLK->COUT_N fall energy [7,3] | 2.937 fJ | 2.976 fJ | 0.39 |
| ocftl_carryb_1 | tt_025C_1v80 | capacitance | 85 | ocftl_carryb_1 CLKB when !A&!B&!C&!CLK slew 1 fall capacitance | 0.3094 fF | 0.3102 fF | 0.09 |
| ocftl_carryb_1 | tt_025C_1v80 | leakage | 20 | ocftl_carryb_1 leakage when !A&!B&!C&!CLK&CLKB | 0.01171 nW | 0.01171 nW | 0.00 |
| ocftl_clkinv_2 | tt_025C_1v80 | delay | 98 | ocftl_clkinv_2 A->Y rise delay [1,6] | 351.8 ps | 352.2 ps | 0.12 |
| ocftl_clkinv_2 | tt_025C_1v80 | slew | 98 | ocftl_clkinv_2 A->Y rise slew [6,5] | 282.8 ps | 283.8 ps | 0.35 |
| ocftl_clkinv_2 | tt_025C_1v80 | energy | 98 | ocftl_clkinv_2 A->Y fall energy [6,1] | 2.733 fJ | 2.755 fJ | 0.22 |
| ocftl_clkinv_2 | tt_025C_1v80 | capacitance | 15 | ocftl_clkinv_2 A when !A slew 2 rise capacitance | 5.902 fF | 5.908 fF | 0.03 |
| ocftl_clkinv_2 | tt_025C_1v80 | leakage | 2 | ocftl_clkinv_2 leakage when !A | 0.01033 nW | 0.01033 nW | 0.00 |
| ocftl_fa_1 | tt_025C_1v80 | delay | 931 | ocftl_fa_1 CIN->COUT when !CLK&!CLKB fall delay [7,1] | 33.09 ps | 32.88 ps | 0.21 |
| ocftl_fa_1 | tt_025C_1v80 | slew | 931 | ocftl_fa_1 A->SUM when !CLK&(!B&!CIN&#124;B&CIN) rise slew [7,4] | 180.7 ps | 182 ps | 0.73 |
| ocftl_fa_1 | tt_025C_1v80 | constraint | 54 | ocftl_fa_1 CIN fall_constraint [3,1] | -357.4 ps | -354.3 ps | 0.62 |
| ocftl_fa_1 | tt_025C_1v80 | energy | 1015 | ocftl_fa_1 CIN->COUT when !CLK rise energy [7,3] | 2.398 fJ | 2.436 fJ | 0.38 |
| ocftl_fa_1 | tt_025C_1v80 | capacitance | 86 | ocftl_fa_1 COUT max_capacitance | 120 fF | 119.5 fF | 0.14 |
| ocftl_fa_1 | tt_025C_1v80 | leakage | 23 | ocftl_fa_1 leakage when !A&!B&!CIN&!CLK&CLKB | 1.455e+04 nW | 1.455e+04 nW | 0.00 |
| ocftl_inv_1 | tt_025C_1v80 | delay | 196 | ocftl_inv_1 A->Y when !CLK&!CLKB rise delay [7,6] | 242.5 ps | 243.5 ps | 0.40 |
| ocftl_inv_1 | tt_025C_1v80 | slew | 196 | ocftl_inv_1 A->Y when !CLK&!CLKB rise slew [7,5] | 450.8 ps | 453.6 ps | 0.61 |
| ocftl_inv_1 | tt_025C_1v80 | constraint | 9 | ocftl_inv_1 A fall_constraint [3,1] | -99.07 ps | -96.25 ps | 0.56 |
| ocftl_inv_1 | tt_025C_1v80 | energy | 252 | ocftl_inv_1 CLK->Y fall energy [7,3] | 1.785 fJ | 1.833 fJ | 0.48 |
| ocftl_inv_1 | tt_025C_1v80 | capacitance | 57 | ocftl_inv_1 CLKB when !A&!CLK slew 1 fall capacitance | 0.299 fF | 0.2998 fF | 0.10 |
| ocftl_inv_1 | tt_025C_1v80 | leakage | 5 | ocftl_inv_1 leakage when !A&!CLK&CLKB | 0.009445 nW | 0.009445 nW | 0.00 |
| ocftl_sumb_1 | tt_025C_1v80 | delay | 490 | ocftl_sumb_1 K_N->SUM_N when !CLK&!CLKB rise delay [6,5] | 262.5 ps | 263 ps | 0.19 |
| ocftl_sumb_1 | tt_025C_1v80 | slew | 490 | ocftl_sumb_1 B->SUM_N when !CLK fall slew [7,1] | 344.1 ps | 345.5 ps | 0.40 |
| ocftl_sumb_1 | tt_025C_1v80 | constraint | 36 | ocftl_sumb_1 K_N fall_constraint [2,3] | 411.5 ps | 414.8 ps | 0.65 |
| ocftl_sumb_1 | tt_025C_1v80 | energy | 588 | ocftl_sumb_1 C->SUM_N when !CLK fall energy [6,5] | 0.4316 fJ | 0.4038 fJ | 0.28 |
| ocftl_sumb_1 | tt_025C_1v80 | capacitance | 99 | ocftl_sumb_1 CLKB when !A&!B&!C&!K_N&!CLK slew 1 fall capacitance | 0.3022 fF | 0.3031 fF | 0.10 |
| ocftl_sumb_1 | tt_025C_1v80 | leakage | 40 | ocftl_sumb_1 leakage when !A&!B&!C&!K_N&!CLK&CLKB | 0.01008 nW | 0.01008 nW | 0.00 |
| ocftl_carryb_1 | ss_100C_1v60 | delay | 392 | ocftl_carryb_1 B->COUT_N when !CLK&!CLKB rise delay [7,4] | -10.81 ps | -11.19 ps | 0.37 |
| ocftl_carryb_1 | ss_100C_1v60 | slew | 392 | ocftl_carryb_1 CLK->COUT_N rise slew [7,1] | 365.8 ps | 367.8 ps | 0.54 |
| ocftl_carryb_1 | ss_100C_1v60 | constraint | 27 | ocftl_carryb_1 B fall_constraint [3,1] | -63.96 ps | -59.12 ps | 0.97 |
| ocftl_carryb_1 | ss_100C_1v60 | energy | 476 | ocftl_carryb_1 B->COUT_N when !CLK fall energy [2,5] | -2.914 fJ | -2.966 fJ | 0.52 |
| ocftl_carryb_1 | ss_100C_1v60 | capacitance | 85 | ocftl_carryb_1 CLKB when !A&!B&!C&!CLK slew 1 fall capacitance | 0.3313 fF | 0.3323 fF | 0.10 |
| ocftl_carryb_1 | ss_100C_1v60 | leakage | 20 | ocftl_carryb_1 leakage when !A&!B&!C&!CLK&CLKB | 0.02212 nW | 0.02212 nW | 0.00 |
| ocftl_clkinv_2 | ss_100C_1v60 | delay | 98 | ocftl_clkinv_2 A->Y fall delay [1,7] | 456.5 ps | 457.2 ps | 0.14 |
| ocftl_clkinv_2 | ss_100C_1v60 | slew | 98 | ocftl_clkinv_2 A->Y rise slew [5,4] | 124.6 ps | 125.2 ps | 0.43 |
| ocftl_clkinv_2 | ss_100C_1v60 | energy | 98 | ocftl_clkinv_2 A->Y fall energy [7,2] | 3.049 fJ | 3.071 fJ | 0.23 |
| ocftl_clkinv_2 | ss_100C_1v60 | capacitance | 15 | ocftl_clkinv_2 A when !A slew 1 fall capacitance | 5.789 fF | 5.784 fF | 0.03 |
| ocftl_clkinv_2 | ss_100C_1v60 | leakage | 2 | ocftl_clkinv_2 leakage when !A | 0.02474 nW | 0.02474 nW | 0.00 |
| ocftl_fa_1 | ss_100C_1v60 | delay | 931 | ocftl_fa_1 B->COUT when !CLK&!CLKB fall delay [7,1] | 83.11 ps | 82.62 ps | 0.48 |
| ocftl_fa_1 | ss_100C_1v60 | slew | 931 | ocftl_fa_1 B->SUM when !CLK&(!A&!CIN&#124;A&CIN) rise slew [7,1] | 100.1 ps | 100.8 ps | 0.72 |
| ocftl_fa_1 | ss_100C_1v60 | constraint | 54 | ocftl_fa_1 CIN fall_constraint [3,1] | -459.3 ps | -456.1 ps | 0.65 |
| ocftl_fa_1 | ss_100C_1v60 | energy | 1015 | ocftl_fa_1 CLK->COUT fall energy [6,1] | -2.75 fJ | -2.772 fJ | 0.22 |
| ocftl_fa_1 | ss_100C_1v60 | capacitance | 86 | ocftl_fa_1 A when !B&!CIN&CLK&!CLKB slew 1 rise capacitance | 4.819 fF | 4.823 fF | 0.03 |
| ocftl_fa_1 | ss_100C_1v60 | leakage | 23 | ocftl_fa_1 leakage when !A&!B&!CIN&!CLK&CLKB | 3.747 nW | 3.747 nW | 0.00 |
| ocftl_inv_1 | ss_100C_1v60 | delay | 196 | ocftl_inv_1 A->Y when !CLK&!CLKB rise delay [7,5] | 47.09 ps | 47.77 ps | 0.68 |
| ocftl_inv_1 | ss_100C_1v60 | slew | 196 | ocftl_inv_1 A->Y when !CLK&!CLKB rise slew [7,5] | 573 ps | 577 ps | 0.69 |
| ocftl_inv_1 | ss_100C_1v60 | constraint | 9 | ocftl_inv_1 A fall_constraint [3,2] | -29.95 ps | -26.12 ps | 0.77 |
| ocftl_inv_1 | ss_100C_1v60 | energy | 252 | ocftl_inv_1 CLK->Y fall energy [7,2] | 0.6044 fJ | 0.6225 fJ | 0.18 |
| ocftl_inv_1 | ss_100C_1v60 | capacitance | 57 | ocftl_inv_1 CLKB when !A&!CLK slew 1 fall capacitance | 0.3208 fF | 0.3219 fF | 0.11 |
| ocftl_inv_1 | ss_100C_1v60 | leakage | 5 | ocftl_inv_1 leakage when !A&!CLK&CLKB | 0.01822 nW | 0.01822 nW | 0.00 |
| ocftl_sumb_1 | ss_100C_1v60 | delay | 490 | ocftl_sumb_1 B->SUM_N when !CLK&!CLKB rise delay [7,1] | 82.91 ps | 82.66 ps | 0.25 |
| ocftl_sumb_1 | ss_100C_1v60 | slew | 490 | ocftl_sumb_1 CLK->SUM_N rise slew [7,1] | 463.5 ps | 465.8 ps | 0.51 |
| ocftl_sumb_1 | ss_100C_1v60 | constraint | 36 | ocftl_sumb_1 C fall_constraint [3,1] | 46.21 ps | 51 ps | 0.96 |
| ocftl_sumb_1 | ss_100C_1v60 | energy | 588 | ocftl_sumb_1 C->SUM_N when !CLK fall energy [1,5] | -1.76 fJ | -1.805 fJ | 0.45 |
| ocftl_sumb_1 | ss_100C_1v60 | capacitance | 99 | ocftl_sumb_1 CLKB when !A&!B&!C&!K_N&!CLK slew 1 fall capacitance | 0.3242 fF | 0.3252 fF | 0.10 |
| ocftl_sumb_1 | ss_100C_1v60 | leakage | 40 | ocftl_sumb_1 leakage when !A&!B&!C&!K_N&!CLK&CLKB | 0.02219 nW | 0.02219 nW | 0.00 |

Every entry lies within its limit.

70 energy entries lie beyond 3% but within 0.1 fJ, the largest difference 0.049 fJ at ss_100C_1v60 ocftl_carryb_1 B->COUT_N when !CLK fall energy [6,5] (0.266 against 0.2169 fJ).

Notes on the comparison:

- tt_025C_1v80: ocftl_fa_1 COUT: max_capacitance 120 fF against 119.5 fF, so the reference's tables are read at the new loads, straight between its own
- tt_025C_1v80: ocftl_fa_1 A->COUT when !CLK rise slew [1,2]: the runs took different phases of a tie
- tt_025C_1v80: ocftl_fa_1 A->COUT when !CLK rise energy [1,2]: the runs took different phases of a tie
- tt_025C_1v80: ocftl_inv_1 A->Y when !CLK fall slew [6,4]: the runs took different phases of a tie
- tt_025C_1v80: ocftl_inv_1 A->Y when !CLK fall energy [6,4]: the runs took different phases of a tie
- tt_025C_1v80: ocftl_sumb_1 A->SUM_N when !CLK fall slew [4,7]: the runs took different phases of a tie
- tt_025C_1v80: ocftl_sumb_1 A->SUM_N when !CLK fall energy [4,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_carryb_1 C->COUT_N when !CLK fall slew [6,3]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_carryb_1 C->COUT_N when !CLK fall energy [6,3]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_inv_1 A->Y when !CLK fall slew [1,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_inv_1 A->Y when !CLK fall slew [2,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_inv_1 A->Y when !CLK fall slew [3,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_inv_1 A->Y when !CLK fall slew [4,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_inv_1 A->Y when !CLK fall slew [5,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_inv_1 A->Y when !CLK fall energy [1,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_inv_1 A->Y when !CLK fall energy [2,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_inv_1 A->Y when !CLK fall energy [3,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_inv_1 A->Y when !CLK fall energy [4,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_inv_1 A->Y when !CLK fall energy [5,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_sumb_1 A->SUM_N when !CLK fall slew [5,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_sumb_1 A->SUM_N when !CLK fall slew [6,5]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_sumb_1 A->SUM_N when !CLK fall energy [5,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_sumb_1 A->SUM_N when !CLK fall energy [6,5]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_sumb_1 B->SUM_N when !CLK fall slew [6,6]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_sumb_1 B->SUM_N when !CLK fall energy [6,6]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_sumb_1 C->SUM_N when !CLK fall slew [6,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_sumb_1 C->SUM_N when !CLK fall slew [7,4]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_sumb_1 C->SUM_N when !CLK fall energy [6,7]: the runs took different phases of a tie
- ss_100C_1v60: ocftl_sumb_1 C->SUM_N when !CLK fall energy [7,4]: the runs took different phases of a tie
