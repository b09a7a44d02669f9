# ---------------------------------------------------------------------------
# ocftl_clkinv_2.tcl  layout of the CLKB driver inverter
# ---------------------------------------------------------------------------
source layout/template.tcl

template_begin ocftl_clkinv_2 4

# ===========================================================================
# Devices
# ===========================================================================
set source_left  0.49
set drain        0.92
set source_right 1.35
set gates        {0.705 1.135}

# nfets, two fingers of 0.65 um
rect ndiff 0.365 0.235 1.475 0.885
foreach x $gates {
    rect poly [expr {$x - 0.075}] 0.105 [expr {$x + 0.075}] 2.265
}
foreach x [list $source_left $drain $source_right] {
    foreach y {0.385 0.725} { cut ndiffc $x $y }
}

# pfets, two fingers of 0.65 um, gates below the hvtp band
rect pdiff 0.365 1.485 1.475 2.135
foreach x [list $source_left $drain $source_right] {
    foreach y {1.63 1.97} { cut pdiffc $x $y }
}

# ===========================================================================
# Wiring
# ===========================================================================
# gate strap and input contact
rect poly 0.30 1.025 1.21 1.295
poly_contact 0.30 1.16 x

# sources to the rails
foreach x [list $source_left $source_right] {
    rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.89
    rect locali [expr {$x - 0.085}] 1.465 [expr {$x + 0.085}] 2.72
}

# output column
rect locali [expr {$drain - 0.165}] 0.30 [expr {$drain + 0.165}] 2.055

# input pad
rect locali 0.135 1.075 0.465 1.245

# ===========================================================================
# Pins
# ===========================================================================
pin A locali 0.135 1.075 0.465 1.245 input signal
supply_pins
pin Y locali [expr {$drain - 0.085}] 1.23 [expr {$drain + 0.085}] 1.40 output signal

template_end
quit -noprompt
