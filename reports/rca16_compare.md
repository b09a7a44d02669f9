<!--
Written by python/ocftl/blockcompare.py (make compare); do not edit.
-->

# rca16_ocftl against rca16_hd

Both blocks were placed and routed by ORFS on sky130hd in make blocks and make check of 2026-12-21 on the working tree of the four-stage ocftl_window_driver and the window arcs after a C-Q rise, not in a .ci/run. Each has 33 input and 17 output sky130_fd_sc_hd__dfxtp_1 flops, an 8 ns clock high for 1 ns, 40% core utilisation and a placement density of 0.50. The areas are the flow's own (6_report.json), and the adder's area is that of its cells in 6_final.v by their Liberty areas.

## 1 Area

The areas of the two blocks are listed below.

| Figure | rca16_ocftl | rca16_hd | Ratio |
|---|---|---|---|
| Adder cells, um2 | 619.34 | 320.31 | 1.93 |
| Adder cells per bit, um2 | 38.71 | 20.02 | 1.93 |
| Standard cells of the block, um2 | 2640.03 | 1936.86 | 1.36 |
| Standard cells per bit, um2 | 165.00 | 121.05 | 1.36 |
| Core, um2 | 3771.12 | 3102.98 | 1.22 |
| Adder cells, count | 70 | 16 | |

## 2 Delay

The delays below come from OpenSTA (block/sta.tcl) on each routed netlist with its SPEF, with the Liberty of the kit and of the library at each corner. The delay of rca16_ocftl runs from the CLK fall at its first EE-FTL stage to the last sum or carry at an output flop, and that of rca16_hd from the CLK rise at its input flop. The bench figures are those of the rca16 bench on the extracted cells.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| rca16_ocftl, STA delay to the last sum | 3.439 ns | 4.703 ns |
| rca16_ocftl, rca16 bench settle time | 2.168 ns | 2.959 ns |
| STA delay over the bench settle time | 1.59 | 1.59 |
| rca16_ocftl, STA window (CLK fall to CLKB rise at the stages) | 3.054 ns | 6.399 ns |
| rca16_ocftl, rca16 bench window | 2.979 ns | 5.046 ns |
| rca16_ocftl, window setup slack | -0.748 ns | 1.569 ns |
| rca16_ocftl, worst setup and hold slack | -0.748 and 0.107 ns | 1.569 and 0.217 ns |
| rca16_hd, STA delay to the last sum | 6.743 ns | 15.025 ns |
| rca16_hd, worst setup and hold slack | 1.149 and 0.513 ns | -7.297 and 1.058 ns |

## 3 Energy

The flow's report_power of each block at tt, taken over one 8 ns cycle, is listed beside the rca16 bench's energy per add. report_power covers the whole block (flops, port buffers, clock tree and adder) with the flow's default switching activity, and it leaves out the contention current of the window, which the Liberty does not state as power. The bench covers the adder cells, the window driver and the CLK source over its vector set, so the two differ in scope and activity as well as in method.

| Figure | fJ per cycle |
|---|---|
| rca16_ocftl, flow report_power times 8 ns | 10280 |
| rca16_ocftl, rca16 bench energy per add at tt | 5288 |
| rca16_ocftl, rca16 bench, adder cells only | 4144 |
| rca16_hd, flow report_power times 8 ns | 3668 |

The flow's figure for rca16_ocftl is 1.94 times the bench's energy per add.
