# ---------------------------------------------------------------------------
# ocftl_fa_1.tcl  layout of the EE-FTL full adder
# ---------------------------------------------------------------------------
source layout/template.tcl

# ===========================================================================
# Mirrored drawing
# ===========================================================================
# The sum stage is the carry stage turned about the cell's vertical axis:
# with frame set to the cell width, x runs from the right edge.
set frame 0

proc frame_x {x} {
    global frame
    if {$frame == 0} { return $x }
    return [expr {$frame - $x}]
}

proc frame_rect {layer x1 y1 x2 y2} {
    set a [frame_x $x1]
    set b [frame_x $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc frame_cut {layer x y} {
    cut $layer [frame_x $x] $y
}

proc frame_poly_contact {x y {axis x}} {
    poly_contact [frame_x $x] $y $axis
}

# one stage: X T4 V T6 Y, pfets VPWR T1 P T3 Y and X T2 CLKB, and the first
# pull-down column with its gate contact
proc draw_stage {pullup} {
    # nfets, 0.36 um up to the step
    frame_rect ndiff 0.135 0.235 1.40  0.595
    frame_rect ndiff 1.40  0.235 2.25  0.885
    foreach x {0.26 0.69 1.12 1.57} { frame_cut ndiffc $x 0.42 }

    # T4 and T1 share the CLK column, T6 joins it through the strap
    frame_rect poly  0.40  0.105 0.55  2.265
    frame_rect poly  0.83  0.105 0.98  0.82
    frame_rect poly  0.40  0.67  0.98  0.82
    frame_poly_contact 0.69 0.87 x

    # pull-down column under T2
    frame_rect poly  1.835 0.105 1.985 1.16
    frame_poly_contact 2.02 1.16 x

    # pfets VPWR T1 P T3 Y, their top edge fixed under the hvtp band
    frame_rect pdiff 0.135 [expr {2.135 - $pullup}] 1.245 2.135
    set rows [expr {$pullup > 0.6 ? {1.63 1.97} : [list [expr {2.135 - $pullup / 2}]]}]
    foreach y $rows {
        frame_cut pdiffc 0.26 $y
        frame_cut pdiffc 1.12 $y
    }
    frame_rect poly  0.76  1.215 0.91  2.265
    frame_rect poly  0.76  1.215 1.46  1.365
    frame_poly_contact 1.46 1.16 x

    # T2, raised so that its gate contact fits under the hvtp band
    frame_rect pdiff 1.515 1.635 2.195 2.055
    frame_rect poly  1.78  1.505 1.93  2.375
    frame_cut pdiffc 1.64 1.845
    frame_cut pdiffc 2.07 1.845
    frame_poly_contact 1.855 2.375 x

    # X: nfet drain to the T3 gate, over Y on met1, then to the T2 drain.
    # Its vias sit low, at y 1.22, so that COUT_N can pass over the XC strap
    # and still clear a via on the CLKB pin at y 1.87.
    frame_rect locali 0.175 0.255 0.345 1.335
    frame_rect locali 0.175 1.135 0.785 1.335
    frame_rect locali 1.375 0.995 1.545 1.335
    frame_rect locali 1.375 1.165 1.725 1.335
    frame_rect locali 1.555 1.165 1.725 2.01
    frame_cut viali 0.70 1.22
    frame_cut viali 1.46 1.22
    frame_rect metal1 0.555 1.105 1.605 1.335

    # Y: nfet drains, pfet drain and the run to the T2 gate
    frame_rect locali 1.035 0.255 1.655 0.585
    frame_rect locali 1.035 0.255 1.205 2.46
    frame_rect locali 1.035 2.29  2.02  2.46

    # CLK pad, CLKB source, pull-down gate pad
    frame_rect locali 0.525 0.765 0.855 0.955
    frame_cut viali 0.69 0.85
    frame_rect locali 1.985 1.68  2.155 2.075
    frame_rect locali 1.935 0.995 2.155 1.325
    frame_cut viali 2.07 1.99

    # VGND and VPWR
    frame_rect locali 0.605 0     0.775 0.585
    frame_rect locali 0.095 1.545 0.425 2.72
}

template_begin ocftl_fa_1 24
set width $template(width)

# ===========================================================================
# Carry stage: XC T4C V T6C COUT_N, MC1 N2
# ===========================================================================
draw_stage 0.65

# N2 to the MB2 and MA2 drains on met1
cut ndiffc  2.125 0.42
rect locali 2.04  0.255 2.21  0.585
cut viali   2.125 0.495

# COUT_N and CIN up to met1
cut viali   1.12  1.62
cut viali   2.07  1.19

# ===========================================================================
# Sum stage: XS T4S V T6S SUM_N, MK M
# ===========================================================================
set frame $width

# T1S and T3S of 0.42 um, as in ocftl_sumb_1
draw_stage 0.42

# M, low so that it passes under the MK gate pad
frame_cut  ndiffc 2.125 0.57
frame_rect locali 2.04  0.405 2.21  0.825

# SUM_N and the MK gate down to met1
frame_cut  viali  1.57  0.495
frame_cut  viali  2.07  1.19
set frame 0

# SUM_N along the top to the MPS gate contact
rect locali 3.765 2.29 [expr {$width - 2.02}] 2.46

# ===========================================================================
# Output inverters: COUT MNC V MNS SUM, pfets above on the same columns
# ===========================================================================
rect ndiff 2.52 0.235 3.61 0.655
rect pdiff 2.52 1.485 3.61 2.135
foreach x {2.645 3.065 3.485} {
    cut ndiffc $x 0.42
    foreach y {1.63 1.97} { cut pdiffc $x $y }
}
rect poly 2.78  0.105 2.93  2.39
rect poly 3.20  0.105 3.35  2.39

# COUT_N comes over the top from the T2C gate, SUM_N from a contact east
rect poly 2.02  2.24  2.93  2.39
rect poly 3.20  2.24  3.765 2.39
poly_contact 3.93 2.375 x

rect locali 2.56  0.255 2.73  2.295
rect locali 2.445 2.055 2.73  2.295
rect locali 3.40  0.255 3.57  2.295
rect locali 3.365 2.055 3.57  2.295
rect locali 2.98  0     3.15  0.585
rect locali 2.98  1.465 3.15  2.72

# ===========================================================================
# Carry pull-downs: COUT_N MA1 N1 MB1 V MB2 N2 MA2 V
# ===========================================================================
rect ndiff 3.88 0.235 5.75 0.885
foreach x {4.005 4.785 5.205 5.625} { cut ndiffc $x 0.42 }

# B bridge under the A arch
rect poly 4.14  0.105 4.29  1.655
rect poly 4.50  0.105 4.65  1.11
rect poly 4.92  0.105 5.07  1.11
rect poly 5.34  0.105 5.49  1.655
rect poly 4.50  0.96  5.07  1.11
rect poly 4.14  1.505 5.49  1.655
poly_contact 4.785 1.16 x
poly_contact 5.52  1.16 y

rect locali 3.92  0.255 4.09  1.705
rect locali 4.70  0     4.87  0.585
rect locali 5.54  0     5.71  0.585
rect locali 5.12  0.255 5.29  0.585
cut viali   4.005 1.53
cut viali   5.205 0.495

# B up to its run, A east to the sum pull-downs. The A run is as tall as
# its gate pads, so that a router's mcon at y 1.19 leaves no li notch.
rect locali 4.70  0.995 4.87  1.675
rect locali 5.435 0.995 5.605 1.325
rect locali 5.435 1.075 6.605 1.325
rect locali 4.70  1.505 7.415 1.675

# ===========================================================================
# Sum pull-downs: SUM_N MA4 S1 MB4 S2 MC4 V MC3 M MB3 V MA3 M
# ===========================================================================
rect ndiff 6.255 0.235 8.79 0.885
cut ndiffc 6.38 0.42
cut ndiffc 7.52 0.40
cut ndiffc 7.94 0.57
cut ndiffc 8.36 0.40

# CIN bridge under the B arch under the A arch
rect poly 6.515 0.105 6.665 2.135
rect poly 6.875 0.105 7.025 1.655
rect poly 7.235 0.105 7.385 1.11
rect poly 7.655 0.105 7.805 1.11
rect poly 8.075 0.105 8.225 1.655
rect poly 8.495 0.105 8.645 2.135
rect poly 7.235 0.96  7.805 1.11
rect poly 6.875 1.505 8.225 1.655
rect poly 6.515 1.985 8.645 2.135
poly_contact 7.52 1.16 x
poly_contact 7.25 1.64 x
poly_contact 6.52 1.16 y

# The B contact sits above the npc band, so its npc is merged into the band
# here; left apart, the two would stand closer than npc.2 allows.
set npc [property MASKHINTS_NPC]
property MASKHINTS_NPC "$npc [internal 7.065] [internal 1.30] [internal 7.435] [internal 1.825]"

# SUM_N, VGND, and M under the arches
rect locali 6.295 0.255 6.465 0.585
rect locali 7.355 0     7.685 0.485
rect locali 8.195 0     8.525 0.485
rect locali 7.855 0.405 8.025 0.825
rect locali 7.855 0.655 [expr {$width - 2.04}] 0.825
cut viali   6.38  0.495

# A, CIN and B gate pads
rect locali 6.435 0.995 6.605 1.325
rect locali 7.435 0.995 7.605 1.335
rect locali 7.085 1.555 7.415 1.725
cut viali   7.52  1.19

# ===========================================================================
# Metal 1
# ===========================================================================
# N2, then SUM_N under the sum pull-downs
rect metal1 1.98  0.38  5.35  0.61
rect metal1 6.235 0.38  [expr {$width - 1.425}] 0.61

# CLK from stage to stage
rect metal1 0.545 0.78  [expr {$width - 0.545}] 0.92
rect metal1 0.545 0.735 0.835 0.965
rect metal1 [expr {$width - 0.835}] 0.735 [expr {$width - 0.545}] 0.965

# Routers land on A at (6.21, 1.19) and on B at (4.83, 1.53), so CIN and
# COUT_N each step up a track beside them, and CLKB takes the top track.

# CIN raised past A
rect metal1 1.925 1.12  5.91  1.26
rect metal1 1.925 1.075 2.215 1.305
rect metal1 5.77  1.12  5.91  1.60
rect metal1 5.77  1.46  7.665 1.60
rect metal1 7.375 1.075 7.665 1.60

# COUT_N raised past B to the MK gate
rect metal1 0.975 1.505 1.265 1.735
rect metal1 0.975 1.475 4.53  1.615
rect metal1 3.86  1.415 4.15  1.645
rect metal1 4.39  1.475 4.53  1.94
rect metal1 4.39  1.80  8.505 1.94
rect metal1 8.215 1.075 8.505 1.94
rect metal1 8.215 1.075 [expr {$width - 1.925}] 1.305

# CLKB, top track east of SUM
rect metal1 1.925 1.875 2.215 2.105
rect metal1 2.075 1.80  3.89  1.94
rect metal1 3.75  1.80  3.89  2.28
rect metal1 3.75  2.14  [expr {$width - 1.925}] 2.28
rect metal1 [expr {$width - 2.215}] 1.875 [expr {$width - 1.925}] 2.28

# ===========================================================================
# Pins
# ===========================================================================
pin A    locali 5.70  1.075 6.30  1.245 input  signal
pin B    locali 5.20  1.505 5.80  1.675 input  signal
pin CIN  locali 1.935 0.995 2.105 1.325 input  signal
pin CLK  locali 0.525 0.785 0.855 0.955 input  signal
pin CLKB locali 1.985 1.68  2.155 2.075 input  signal
supply_pins
pin COUT locali 2.445 2.055 2.73  2.295 output signal
pin SUM  locali 3.365 2.055 3.57  2.295 output signal

# inner stage outputs, labels only so that they stay off the LEF
box [internal 1.035] [internal 0.70] [internal 1.205] [internal 1.00]
label COUT_N c locali
box [internal [expr {$width - 1.205}]] [internal 0.70] [internal [expr {$width - 1.035}]] [internal 1.00]
label SUM_N c locali

template_end
quit -noprompt
