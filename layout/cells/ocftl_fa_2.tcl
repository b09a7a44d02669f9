# ---------------------------------------------------------------------------
# ocftl_fa_2.tcl  layout of the EE-FTL full adder of drive 2
# ---------------------------------------------------------------------------
source layout/template.tcl
source layout/full_adder.tcl

full_adder ocftl_fa_2 24 2
quit -noprompt
