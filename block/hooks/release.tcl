# ---------------------------------------------------------------------------
# release.tcl  lift dont_touch for the power grid's global connections
# ---------------------------------------------------------------------------
# global_connect skips dont_touch instances (ODB-0383) and would leave the
# EE-FTL cells and the window drivers off VPWR and VGND.
set released 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
    incr released
  }
}
puts "OCFTL dont_touch lifted from $released instances for the power grid"
