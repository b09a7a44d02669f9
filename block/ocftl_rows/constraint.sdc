# ---------------------------------------------------------------------------
# constraint.sdc  timing of every row cell in one block
# ---------------------------------------------------------------------------
# CLK is high for the 1 ns reset and low for the evaluate. CLKB comes from
# clk through the window driver, so both clocks are propagated.
create_clock -name clk -period 8 -waveform {0 1} [get_ports clk]
set_propagated_clock [get_clocks clk]

set data_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay  1 -clock clk $data_inputs
set_output_delay 1 -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# CLKB rises only when the last delay stage has fallen, but STA would take
# the early CLKB rise through the CLK input of each OR. Those arcs are cut,
# so CLKB rises through the delay chain alone; its fall at the start of
# reset, which no check uses, is then timed late.
set_disable_timing -from B -to X [get_cells *win_or*]
set_disable_timing -from B -to Y [get_cells *win_nor*]

# Window setup. The CLKB rise that ends a window comes from the CLK fall
# that starts it, so the checks against CLKB are zero-cycle paths from the
# falling edge; by default they would be paired with the next cycle's CLKB.
set window_pins [get_pins {bit*_carry/A bit*_carry/B bit*_carry/C bit*_sum/A bit*_sum/B bit*_sum/C bit*_sum/K_N}]
set_multicycle_path 0 -setup -fall_from [get_clocks clk] -to $window_pins

# the 20-stage chain and the lone adder bits, on the second window driver
set chain_pins [get_pins {fa/A fa/B fa/CIN fa2/A fa2/B fa2/CIN ha/A ha/B}]
for {set stage 1} {$stage <= 20} {incr stage} {
  lappend chain_pins [get_pins chain$stage/A]
}
set_multicycle_path 0 -setup -fall_from [get_clocks clk] -to $chain_pins
