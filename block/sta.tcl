# ---------------------------------------------------------------------------
# sta.tcl  OpenSTA of a routed block with its parasitics
# ---------------------------------------------------------------------------
# BLOCK_VERILOG, BLOCK_TOP, BLOCK_SDC, BLOCK_SPEF (empty before routing) and
# BLOCK_LIBS (kit and OCFTL Liberty of one corner) come from the
# environment; BLOCK_LAUNCH is rise for a static adder and fall for an
# EE-FTL one.
foreach liberty $::env(BLOCK_LIBS) {
  read_liberty $liberty
}
read_verilog $::env(BLOCK_VERILOG)
link_design $::env(BLOCK_TOP)
read_sdc $::env(BLOCK_SDC)
if { $::env(BLOCK_SPEF) != "" } {
  read_spef $::env(BLOCK_SPEF)
}

set outputs [get_pins {sum_flop*/D cout_flop/D}]
set fields {-format full_clock_expanded -fields {input_pins} -digits 3}

# last sum
puts "=== delay"
report_checks -path_delay max -$::env(BLOCK_LAUNCH)_from [get_clocks clk] -to $outputs {*}$fields

# window setup of the EE-FTL inputs
puts "=== window"
set checked [get_pins -quiet {bit*_carry/C bit*_sum/K_N bit*_sum/C}]
if { [llength $checked] > 0 } {
  report_checks -path_delay max -to $checked {*}$fields
}

# every check
puts "=== worst"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "=== end"
