<!--
---------------------------------------------------------------------------
characterisation_time.md  transients and times of the characteriser
---------------------------------------------------------------------------
-->

# Characterisation time

The tables below are the output of `make bench-char` (python/ocftl/char.py with --table), which characterises every cell at tt_025C_1v80 and ss_100C_1v60 from scratch. Each session is one ngspice process, and ocftl_fa_1 runs in three sessions at each corner. ngspice CPU is that of the session's ngspice process, counted once it has ended. Sections 1 and 2 are of the method of commit 4283969, which filled each timing group from the side state that was slowest at one probe point, and sections 3 and 4 of the method of commit a666ece, which takes every entry as the worst of every side state and phase and checks max_capacitance against max_transition for every arc and input slew (doc/characterisation.md, sections 1 and 4). The method before the two-core budget (commit 8d21e67) ran 4961 transients at tt and 4963 at ss. Its sessions took 72 minutes in all, the sum of their wall times in a `make library` of 8d21e67 on 8 cores on 2026-12-20, and its characterisation took about 36 minutes of the .ci/run of commit bf656b8 under taskset -c 0,1.

## 1 Method of commit 4283969, on 8 cores

Run on 2026-12-20 on the 8 cores of this machine, eight sessions at once, with the characteriser of commit 4283969 on the netlists of `make library`.

| Cell | Part | Corner | Transients | Simulated (ns) | ngspice CPU (s) | Python CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|
| ocftl_inv_1 | all | tt_025C_1v80 | 312 | 3131 | 9.3 | 0.6 | 10.0 |
| ocftl_carryb_1 | all | tt_025C_1v80 | 742 | 6912 | 43.4 | 1.7 | 45.0 |
| ocftl_sumb_1 | all | tt_025C_1v80 | 980 | 7770 | 64.1 | 2.3 | 66.5 |
| ocftl_fa_1 | COUT | tt_025C_1v80 | 510 | 6871 | 103.4 | 1.4 | 105.0 |
| ocftl_fa_1 | SUM | tt_025C_1v80 | 810 | 10400 | 147.2 | 2.0 | 149.2 |
| ocftl_fa_1 | pins | tt_025C_1v80 | 452 | 3740 | 78.6 | 1.1 | 80.1 |
| ocftl_clkinv_2 | all | tt_025C_1v80 | 115 | 1528 | 3.3 | 0.4 | 3.7 |
| ocftl_inv_1 | all | ss_100C_1v60 | 309 | 3238 | 10.7 | 0.8 | 11.5 |
| ocftl_carryb_1 | all | ss_100C_1v60 | 738 | 7288 | 40.1 | 1.7 | 41.7 |
| ocftl_sumb_1 | all | ss_100C_1v60 | 983 | 8183 | 58.1 | 2.3 | 60.4 |
| ocftl_fa_1 | COUT | ss_100C_1v60 | 510 | 6040 | 93.5 | 1.4 | 95.3 |
| ocftl_fa_1 | SUM | ss_100C_1v60 | 810 | 9054 | 143.9 | 1.9 | 146.3 |
| ocftl_fa_1 | pins | ss_100C_1v60 | 453 | 3789 | 79.7 | 1.2 | 81.4 |
| ocftl_clkinv_2 | all | ss_100C_1v60 | 115 | 1276 | 3.2 | 0.5 | 3.6 |
| all | | | 7839 | 79219 | 878.5 | 19.3 | 149.6 |

Wall time of the whole run with 8 sessions at once: 149.6 s.

## 2 Method of commit 4283969, on 2 cores

Run on 2026-12-20 under `taskset -c 0,1` on the same machine, two sessions at once, with the characteriser of commit 4283969 and the session count of commit 695f46c, on the same netlists. The budget of the five cells at tt and ss is 6 minutes on 2 cores, and this run took 6 min 19 s.

| Cell | Part | Corner | Transients | Simulated (ns) | ngspice CPU (s) | Python CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|
| ocftl_inv_1 | all | tt_025C_1v80 | 312 | 3131 | 10.1 | 0.7 | 10.9 |
| ocftl_carryb_1 | all | tt_025C_1v80 | 742 | 6912 | 35.0 | 1.4 | 36.4 |
| ocftl_sumb_1 | all | tt_025C_1v80 | 980 | 7770 | 55.5 | 2.0 | 57.5 |
| ocftl_fa_1 | COUT | tt_025C_1v80 | 510 | 6871 | 89.4 | 1.3 | 90.8 |
| ocftl_fa_1 | SUM | tt_025C_1v80 | 810 | 10400 | 121.2 | 1.6 | 122.8 |
| ocftl_fa_1 | pins | tt_025C_1v80 | 452 | 3740 | 61.5 | 0.8 | 62.4 |
| ocftl_clkinv_2 | all | tt_025C_1v80 | 115 | 1528 | 3.0 | 0.3 | 3.4 |
| ocftl_inv_1 | all | ss_100C_1v60 | 309 | 3238 | 9.1 | 0.6 | 9.8 |
| ocftl_carryb_1 | all | ss_100C_1v60 | 738 | 7288 | 32.6 | 1.4 | 34.1 |
| ocftl_sumb_1 | all | ss_100C_1v60 | 983 | 8183 | 53.5 | 2.0 | 55.5 |
| ocftl_fa_1 | COUT | ss_100C_1v60 | 510 | 6040 | 85.5 | 1.2 | 87.0 |
| ocftl_fa_1 | SUM | ss_100C_1v60 | 810 | 9054 | 119.0 | 1.6 | 121.0 |
| ocftl_fa_1 | pins | ss_100C_1v60 | 453 | 3789 | 60.2 | 0.9 | 61.3 |
| ocftl_clkinv_2 | all | ss_100C_1v60 | 115 | 1276 | 3.0 | 0.3 | 3.3 |
| all | | | 7839 | 79219 | 738.6 | 16.1 | 378.6 |

Wall time of the whole run with 2 sessions at once: 378.6 s.

## 3 Method of commit a666ece, on 8 cores

Run on 2026-12-20 on the 8 cores of this machine, eight sessions at once, with the characteriser of commit a666ece on the netlists of `make library`, while nothing else ran. The pins session of ocftl_fa_1 starts once its COUT and SUM sessions have ended, so the SUM session and then the pins session set the wall time.

| Cell | Part | Corner | Transients | Simulated (ns) | ngspice CPU (s) | Python CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|
| ocftl_inv_1 | all | tt_025C_1v80 | 311 | 3125 | 12.0 | 0.9 | 13.0 |
| ocftl_carryb_1 | all | tt_025C_1v80 | 1335 | 11887 | 75.9 | 2.9 | 79.1 |
| ocftl_sumb_1 | all | tt_025C_1v80 | 2509 | 19278 | 157.3 | 5.4 | 162.3 |
| ocftl_fa_1 | COUT | tt_025C_1v80 | 1254 | 20058 | 220.3 | 2.8 | 223.2 |
| ocftl_fa_1 | SUM | tt_025C_1v80 | 1924 | 29035 | 339.9 | 4.3 | 343.8 |
| ocftl_fa_1 | pins | tt_025C_1v80 | 433 | 3157 | 61.3 | 1.0 | 62.0 |
| ocftl_clkinv_2 | all | tt_025C_1v80 | 151 | 3069 | 3.8 | 0.5 | 4.3 |
| ocftl_inv_1 | all | ss_100C_1v60 | 338 | 3564 | 11.4 | 0.8 | 12.2 |
| ocftl_carryb_1 | all | ss_100C_1v60 | 1489 | 14399 | 86.4 | 3.3 | 90.1 |
| ocftl_sumb_1 | all | ss_100C_1v60 | 2813 | 22899 | 170.1 | 5.9 | 175.5 |
| ocftl_fa_1 | COUT | ss_100C_1v60 | 1252 | 16691 | 220.8 | 2.9 | 224.6 |
| ocftl_fa_1 | SUM | ss_100C_1v60 | 1924 | 24216 | 327.1 | 4.3 | 332.3 |
| ocftl_fa_1 | pins | ss_100C_1v60 | 433 | 3177 | 65.4 | 0.9 | 66.3 |
| ocftl_clkinv_2 | all | ss_100C_1v60 | 151 | 2468 | 4.1 | 0.5 | 4.6 |
| all | | | 16317 | 177024 | 1755.8 | 36.4 | 406.5 |

Wall time of the whole run with 8 sessions at once: 406.5 s.

## 4 Method of commit a666ece, on 2 cores

Run on 2026-12-20 under `taskset -c 0,1` on the same machine, two sessions at once, with the characteriser of commit a666ece on the same netlists. For its first 9 minutes `make check` ran on the other six cores. The budget of the five cells at tt and ss is 6 minutes on 2 cores, and this run took 15 min 6 s, against 6 min 19 s for the method of section 2: 16317 transients against 7839, and 1768 s of ngspice CPU against 739 s.

| Cell | Part | Corner | Transients | Simulated (ns) | ngspice CPU (s) | Python CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|
| ocftl_inv_1 | all | tt_025C_1v80 | 311 | 3125 | 12.0 | 0.7 | 12.7 |
| ocftl_carryb_1 | all | tt_025C_1v80 | 1335 | 11887 | 78.0 | 2.7 | 80.8 |
| ocftl_sumb_1 | all | tt_025C_1v80 | 2509 | 19278 | 170.7 | 5.6 | 176.5 |
| ocftl_fa_1 | COUT | tt_025C_1v80 | 1254 | 20058 | 218.3 | 2.8 | 221.4 |
| ocftl_fa_1 | SUM | tt_025C_1v80 | 1924 | 29035 | 317.0 | 4.1 | 321.5 |
| ocftl_fa_1 | pins | tt_025C_1v80 | 433 | 3157 | 75.2 | 1.0 | 76.2 |
| ocftl_clkinv_2 | all | tt_025C_1v80 | 151 | 3069 | 4.5 | 0.6 | 5.1 |
| ocftl_inv_1 | all | ss_100C_1v60 | 338 | 3564 | 12.6 | 0.8 | 13.4 |
| ocftl_carryb_1 | all | ss_100C_1v60 | 1489 | 14399 | 81.3 | 3.1 | 84.5 |
| ocftl_sumb_1 | all | ss_100C_1v60 | 2813 | 22899 | 179.2 | 6.1 | 185.4 |
| ocftl_fa_1 | COUT | ss_100C_1v60 | 1252 | 16691 | 208.6 | 2.8 | 212.9 |
| ocftl_fa_1 | SUM | ss_100C_1v60 | 1924 | 24216 | 334.3 | 4.3 | 339.9 |
| ocftl_fa_1 | pins | ss_100C_1v60 | 433 | 3177 | 70.6 | 0.9 | 71.7 |
| ocftl_clkinv_2 | all | ss_100C_1v60 | 151 | 2468 | 5.3 | 0.6 | 5.9 |
| all | | | 16317 | 177024 | 1767.6 | 36.1 | 905.9 |

Wall time of the whole run with 2 sessions at once: 905.9 s.
