# ---------------------------------------------------------------------------
# pre_cts.tcl  lift dont_touch from the root clock's sinks for CTS
# ---------------------------------------------------------------------------
# CTS must reconnect the clock pins on the root net, and stops with ODB-0370
# on a dont_touch instance there. ocftl_clkinv_2 keeps its dont_touch, which
# stops repair_clock_inverters from cloning it for every stage it drives.
set root [[ord::get_db_block] findNet clk]
set lifted 0
foreach iterm [$root getITerms] {
  set inst [$iterm getInst]
  if { [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
    incr lifted
  }
}
set clkinvs 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "ocftl_clkinv_2" } {
    $inst setDoNotTouch 1
    incr clkinvs
  }
}
puts "OCFTL dont_touch lifted from $lifted instances on clk, kept on $clkinvs ocftl_clkinv_2"
