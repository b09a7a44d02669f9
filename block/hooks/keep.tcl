# ---------------------------------------------------------------------------
# keep.tcl  dont_touch on window drivers, EE-FTL cells and their nets
# ---------------------------------------------------------------------------
# Kept are every ocftl_* master and, by the names of block/gen_netlist.py,
# the window drivers and the adder and chain bits (python/ocftl/blockcheck.py
# holds the same patterns).
proc ocftl_kept_insts { } {
  set kept {}
  foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    set match [string match ocftl_* [[$inst getMaster] getName]]
    foreach pattern {*win_* bit[0-9]*_* chain[0-9]* fa fa2 ha} {
      set match [expr { $match || [string match $pattern $name] }]
    }
    if { $match } {
      lappend kept $inst
    }
  }
  return $kept
}

# nets driven by a kept cell: carries, sums, CLKB and the window delay
proc ocftl_kept_nets { } {
  set kept {}
  foreach inst [ocftl_kept_insts] {
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if { $net != "NULL" && [$iterm isOutputSignal] } {
        lappend kept $net
      }
    }
  }
  return $kept
}

set ocftl_insts [ocftl_kept_insts]
set ocftl_nets [ocftl_kept_nets]
foreach inst $ocftl_insts {
  $inst setDoNotTouch 1
}
foreach net $ocftl_nets {
  $net setDoNotTouch 1
}
puts "OCFTL dont_touch: [llength $ocftl_insts] instances, [llength $ocftl_nets] nets"
