# ---------------------------------------------------------------------------
# constraint.sdc  timing of the kit fa_1 reference adder
# ---------------------------------------------------------------------------
# The clock of rca16_ocftl: high for the 1 ns reset, low for the evaluate
create_clock -name clk -period 8 -waveform {0 1} [get_ports clk]
set_propagated_clock [get_clocks clk]

set data_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay  1 -clock clk $data_inputs
set_output_delay 1 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
