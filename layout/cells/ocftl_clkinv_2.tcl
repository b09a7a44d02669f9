# ---------------------------------------------------------------------------
# ocftl_clkinv_2.tcl  layout of the CLKB driver inverter
# ---------------------------------------------------------------------------
source layout/template.tcl

template_begin ocftl_clkinv_2 4

# ===========================================================================
# Devices: three fingers each, drains at the second and fourth contacts
# ===========================================================================
set sources {0.26 1.12}
set drains  {0.69 1.55}
set gates   {0.475 0.905 1.335}

# nfets of 0.65 um
rect ndiff 0.135 0.235 1.675 0.885
foreach x [concat $sources $drains] {
    foreach y {0.40 0.74} { cut ndiffc $x $y }
}

# pfets of 0.65 um, gates below the hvtp band
rect pdiff 0.135 1.485 1.675 2.135
foreach x [concat $sources $drains] {
    foreach y {1.63 1.97} { cut pdiffc $x $y }
}

foreach x $gates {
    rect poly [expr {$x - 0.075}] 0.105 [expr {$x + 0.075}] 2.265
}

# ===========================================================================
# Wiring
# ===========================================================================
# gate strap and input contact between the drain columns
rect poly 0.40 1.025 1.41 1.295
cut polycont 1.12 1.16

# sources to the rails
foreach x $sources {
    rect locali [expr {$x - 0.085}] 0    [expr {$x + 0.085}] 0.905
    rect locali [expr {$x - 0.085}] 1.465 [expr {$x + 0.085}] 2.72
}

# drain columns, joined on met1 over the pfets
foreach x $drains {
    rect locali [expr {$x - 0.085}] 0.315 [expr {$x + 0.085}] 2.135
    rect locali [expr {$x - 0.165}] 0.315 [expr {$x + 0.165}] 0.485
    cut viali $x 1.80
}
rect metal1 0.515 1.685 1.725 1.915

# input pad
rect locali 0.955 1.075 1.285 1.245

# ===========================================================================
# Pins
# ===========================================================================
pin A locali 0.955 1.075 1.285 1.245 input signal
supply_pins
pin Y locali 0.605 0.315 0.775 0.925 output signal

template_end
quit -noprompt
