# ---------------------------------------------------------------------------
# ocftl_ha_1.tcl  layout of the EE-FTL half adder
# ---------------------------------------------------------------------------
source layout/template.tcl

template_begin ocftl_ha_1 16
set width $template(width)

# The carry stage runs east from its core at x 0.975 and the sum stage west
# from its core 0.975 short of the right edge, so that their pull-downs
# face each other and B and CLKB join them in li. Each output inverter
# stands outside its stage's core.
set carry 0.975
set sum   [expr {$width - 0.975}]

# ===========================================================================
# Output inverters: COUT MNC VGND at the left edge, VGND MNS SUM at the right
# ===========================================================================
# Each gate pads between the rows, where its contact clears the 0.65 um
# pfets (licon.9), and takes the stage output in metal 1 from the core's
# strap up the edge.
foreach {edge dir} [list 0 1 $width -1] {
    core_rect ndiff $edge $dir 0.145 0.235 0.815 0.655
    core_rect pdiff $edge $dir 0.145 1.485 0.815 2.135
    foreach d {0.27 0.69} {
        cut ndiffc [core_x $edge $dir $d] 0.42
        foreach y {1.63 1.97} { cut pdiffc [core_x $edge $dir $d] $y }
    }
    core_rect poly $edge $dir 0.405 0.105 0.555 2.265
    poly_contact [core_x $edge $dir 0.72] 1.10 x
    core_rect locali $edge $dir 0.555 1.015 0.885 1.185
    cut viali [core_x $edge $dir 0.72] 1.10
    core_rect metal1 $edge $dir 0.575 0.985 [expr {$carry + 0.375}] 1.215

    core_rect locali $edge $dir 0.185 0.255 0.355 2.295
    core_rect locali $edge $dir 0.605 0     0.775 0.585
    core_rect locali $edge $dir 0.605 1.465 0.775 2.72
}

# ===========================================================================
# Carry stage: X T4 VGND T6 K_N MA1 N1 MB1 VGND, pfets of 0.42 um
# ===========================================================================
stage_head $carry 1

# ===========================================================================
# Sum stage: X T4 VGND T6 SUM_N MK M MB2 VGND MA2 M
# ===========================================================================
# MA2 leaves its column at the top of the pull-down for a pad beyond the
# strip, over the M strap.
stage_head $sum -1
core_rect ndiff $sum -1 2.135 0.235 2.675 0.885
core_rect poly  $sum -1 2.265 0.105 2.415 1.235
core_rect poly  $sum -1 2.265 1.085 2.755 1.235
poly_contact [core_x $sum -1 2.92] 1.16 x
core_rect locali $sum -1 2.755 1.075 3.085 1.245

foreach d {1.59 2.55} {
    cut ndiffc [core_x $sum -1 $d] 0.57
    core_rect locali $sum -1 [expr {$d - 0.085}] 0.405 [expr {$d + 0.085}] 0.825
}
core_rect locali $sum -1 1.505 0.655 2.635 0.825

# ===========================================================================
# Inputs between the stages
# ===========================================================================
# B: from the carry's G2 pad up beside the T2C drain, east over the A pads,
# and down to the sum's G2 pad
rect locali [core_x $carry 1 1.89] 1.075 [core_x $carry 1 2.06] 1.59
rect locali [core_x $carry 1 1.89] 1.42  [core_x $sum -1 1.89] 1.59
rect locali [core_x $sum -1 2.06]  1.075 [core_x $sum -1 1.89] 1.59

# Every li1 track point of the B run is under metal 1 or too near it for a
# router's via, so B also takes a metal 1 pad of its own between the K_N drop
# and the sum stage's X strap.
cut viali [core_x $sum -1 2.135] 1.505
rect metal1 [expr {[core_x $sum -1 2.135] - 0.145}] 1.36 [expr {[core_x $sum -1 2.135] + 0.145}] 1.65

# CLKB: one bar from T2C's source to T2S's
rect locali [core_x $carry 1 1.89] 1.76 [core_x $sum -1 1.89] 1.93

# A: the carry's G1 pad to the sum's MA2 pad, low between them so that a
# router's via on the B run at y 1.505 clears it
foreach x [list [core_x $carry 1 1.38] [core_x $sum -1 2.92]] {
    cut viali $x 1.16
    rect metal1 [expr {$x - 0.145}] 1.045 [expr {$x + 0.145}] 1.275
}
rect metal1 [core_x $carry 1 1.38] 1.045 [core_x $sum -1 2.92] 1.185

# K_N: the carry's top run on east, down through a via clear of the CLKB
# bar, and low along the pads to the MK pad
set drop [expr {[core_x $sum -1 2.92] + 0.40}]
rect locali [core_x $carry 1 2.01] 2.29 [expr {$drop + 0.085}] 2.46
rect locali [expr {$drop - 0.085}] 2.10 [expr {$drop + 0.085}] 2.46
cut viali $drop 2.185
rect metal1 [expr {$drop - 0.145}] 2.07 [expr {$drop + 0.145}] 2.30
rect metal1 [expr {$drop - 0.07}]  1.045 [expr {$drop + 0.07}] 2.30
set mk [core_x $sum -1 1.38]
cut viali $mk 1.16
rect metal1 [expr {$drop - 0.07}] 1.045 $mk 1.185
rect metal1 [expr {$mk - 0.145}] 1.045 [expr {$mk + 0.145}] 1.275

# CLK from pad to pad
foreach edge [list $carry $sum] dir {1 -1} {
    cut viali [core_x $edge $dir 0.69] 0.87
    core_rect metal1 $edge $dir 0.545 0.755 0.835 0.985
}
rect metal1 [core_x $carry 1 0.545] 0.75 [core_x $sum -1 0.545] 0.89

# ===========================================================================
# Pins
# ===========================================================================
pin A    locali [core_x $carry 1 1.215] 1.075 [core_x $carry 1 1.545] 1.245 input signal
pin B    locali [core_x $carry 1 2.20] 1.42 [core_x $sum -1 2.20] 1.59 input signal
pin CLK  locali [core_x $carry 1 0.525] 0.785 [core_x $carry 1 0.855] 0.955 input signal
pin CLKB locali [core_x $carry 1 2.22] 1.76 [core_x $sum -1 2.22] 1.93 input signal
supply_pins
pin COUT locali 0.185 2.055 0.355 2.295 output signal
pin SUM  locali [expr {$width - 0.355}] 2.055 [expr {$width - 0.185}] 2.295 output signal

# inner stage outputs, labels only so that they stay off the LEF
box [internal [core_x $carry 1 1.035]] [internal 0.255] [internal [core_x $carry 1 1.205]] [internal 0.585]
label K_N c locali
box [internal [core_x $sum -1 1.205]] [internal 0.255] [internal [core_x $sum -1 1.035]] [internal 0.585]
label SUM_N c locali

template_end
quit -noprompt
