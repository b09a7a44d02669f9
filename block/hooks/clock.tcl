# ---------------------------------------------------------------------------
# clock.tcl  the design SDC's clock back after global routing
# ---------------------------------------------------------------------------
# write_ref_sdc.tcl re-creates the clock from its period alone, so every
# later step would time a 50% duty instead of the 1 ns reset.
set design_sdc [open $::env(BLOCK_SDC)]
set clock_lines [lsearch -all -inline -regexp [split [read $design_sdc] "\n"] {^create_clock }]
close $design_sdc
if { [llength $clock_lines] != 1 } {
  error "OCFTL: expected one create_clock in $::env(BLOCK_SDC)"
}
eval [lindex $clock_lines 0]
set_propagated_clock [all_clocks]
puts "OCFTL clock restored: [lindex $clock_lines 0]"
