# ---------------------------------------------------------------------------
# ocftl_fa_1.tcl  layout of the EE-FTL full adder
# ---------------------------------------------------------------------------
source layout/template.tcl
source layout/full_adder.tcl

full_adder ocftl_fa_1 22 1
quit -noprompt
