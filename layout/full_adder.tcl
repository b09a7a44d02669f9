# ---------------------------------------------------------------------------
# full_adder.tcl  EE-FTL full adder of one or two output drives
# ---------------------------------------------------------------------------
# The output inverters of drive 2 have two fingers each and take two more
# sites. Everything east of them moves by those two sites, and the sum stage
# keeps its place at the right edge.
proc east {x} {
    global full_adder
    return [expr {$x + $full_adder(dx)}]
}

proc full_adder {name sites drive} {
    global full_adder
    set full_adder(dx) [expr {($drive - 1) * 2 * [rule site_width]}]

    template_begin $name $sites
    global template
    set width $template(width)

    # =======================================================================
    # Carry stage: XC T4C V T6C COUT_N MC1 N2, pfets VPWR T1C P T3C COUT_N
    # =======================================================================
    # T1C and T3C are 0.65 um, too wide for the compact core (template.tcl),
    # so this stage keeps the T1-over-T4 pattern of ocftl_inv_1 with the CLK
    # pad on the strap. T3C's X pad stands to the right of the CLK pad,
    # COUT_N leaves the nfet by metal 1 along the bottom and up the cell
    # edge, and MC1 follows its pad; T2C goes over MC1.
    rect ndiff 0.135 0.235 1.30  0.595
    rect ndiff 1.30  0.235 2.005 0.885
    foreach x {0.26 0.68 1.10 1.88} { cut ndiffc $x 0.42 }

    # CLK: the T4C column on up as T1C, the strap to T6C, and the pad on it
    rect poly 0.395 0.105 0.545 2.265
    rect poly 0.395 0.67  0.965 0.82
    rect poly 0.815 0.105 0.965 0.82
    poly_contact 0.68 0.87 x

    # pfets VPWR T1C P T3C COUT_N, top edge fixed under the hvtp band
    rect pdiff 0.135 1.485 1.165 2.135
    foreach y {1.63 1.97} {
        cut pdiffc 0.26 $y
        cut pdiffc 1.04 $y
    }

    # T3C, strapped down to its X pad 0.21 um beside the CLK pad and 0.21 um
    # over the T6C strap
    rect poly 0.755 1.215 0.905 2.265
    rect poly 0.755 1.215 1.22  1.365
    poly_contact 1.22 1.165 x

    # MC1, its pad over N2
    rect poly 1.595 0.105 1.745 1.16
    poly_contact 1.76 1.16 x

    # T2C over MC1, raised so that its endcap clears the MC1 pad and its gate
    # contact fits above it
    rect pdiff 1.435 1.635 2.115 2.055
    rect poly  1.695 1.505 1.845 2.375
    cut pdiffc 1.56 1.845
    cut pdiffc 1.98 1.845
    poly_contact 1.68 2.375 x

    # X: T4C drain across to the T3C pad, up and on to the T2C drain
    rect locali 0.175 0.255 0.345 1.295
    rect locali 0.175 1.125 1.385 1.295
    rect locali 1.055 1.08  1.385 1.25
    rect locali 1.295 1.08  1.465 1.665
    rect locali 1.295 1.495 1.645 1.665
    rect locali 1.475 1.495 1.645 2.01

    # CLK pad, VGND, the COUT_N nfet contact and N2, kept low
    rect locali 0.515 0.785 0.845 0.955
    rect locali 0.595 0     0.765 0.585
    rect locali 1.015 0.255 1.185 0.585
    rect locali 1.795 0.255 1.965 0.585

    # CIN: the MC1 pad and a bar to its metal 1 landing
    rect locali 1.675 0.995 1.845 1.325
    rect locali 1.675 1.075 2.255 1.275

    # VPWR up to its rail; COUT_N from the pfet drain up to the top and along
    # it to the T2C gate
    rect locali 0.175 1.465 0.345 2.72
    rect locali 0.955 1.465 1.125 2.46
    rect locali 0.955 2.29  1.845 2.46

    # CLKB at the T2C source
    rect locali 1.815 1.76  2.145 1.93

    # COUT_N in metal 1: nfet drain along the bottom, up the cell edge and
    # across to the pfet drain, and on as the track to the MK gate
    cut viali 1.10 0.495
    rect metal1 0.145 0.38 1.245 0.61
    rect metal1 0.145 0.38 0.375 1.745
    cut viali 1.04 1.63
    rect metal1 0.145 1.515 1.50 1.745

    # =======================================================================
    # Output inverters, pfets above on the same columns
    # =======================================================================
    if {$drive == 1} {
        output_inverters_1
    } else {
        output_inverters_2
    }

    # =======================================================================
    # Carry pull-downs: COUT_N MA1 N1 MB1 V MB2 N2 MA2 V
    # =======================================================================
    rect ndiff [east 3.745] 0.235 [east 5.615] 0.885
    foreach x {3.87 4.65 5.07 5.49} { cut ndiffc [east $x] 0.42 }

    # B bridge under the A arch
    rect poly [east 4.005] 0.105 [east 4.155] 1.655
    rect poly [east 4.365] 0.105 [east 4.515] 1.11
    rect poly [east 4.785] 0.105 [east 4.935] 1.11
    rect poly [east 5.205] 0.105 [east 5.355] 1.655
    rect poly [east 4.365] 0.96  [east 4.935] 1.11
    rect poly [east 4.005] 1.505 [east 5.355] 1.655
    poly_contact [east 4.65]  1.16 x
    poly_contact [east 5.385] 1.16 y

    rect locali [east 3.785] 0.255 [east 3.955] 1.705
    rect locali [east 4.565] 0     [east 4.735] 0.585
    rect locali [east 5.405] 0     [east 5.575] 0.585
    rect locali [east 4.985] 0.255 [east 5.155] 0.585
    cut viali   [east 3.87]  1.53
    cut viali   [east 5.07]  0.495

    # B up to its run over the sum pull-downs to their B pad, A east to
    # theirs. The A run is as tall as its gate pads, so that a router's mcon
    # at y 1.19 leaves no li notch.
    rect locali [east 4.565] 0.995 [east 4.735] 1.93
    rect locali [east 5.30]  0.995 [east 5.47]  1.325
    rect locali [east 5.30]  1.075 [expr {$width - 3.825}] 1.325
    rect locali [expr {$width - 4.075}] 1.075 [expr {$width - 3.825}] 1.59
    rect locali [east 4.565] 1.76  [expr {$width - 3.375}] 1.93

    # =======================================================================
    # Sum stage on the compact core, from the right edge (template.tcl,
    # sum_stage): MK, the sum pull-downs and T2S, T1S and T3S of 0.42 um as
    # in ocftl_sumb_1; the SUM_N run along the top goes on to the MPS gate
    # contact
    # =======================================================================
    sum_stage $width -1
    rect locali [east 3.63] 2.29 [expr {$width - 0.175}] 2.46

    # =======================================================================
    # Metal 1
    # =======================================================================
    # N2 under the carry pull-downs; the sum stage brings its own SUM_N strap
    cut viali 1.88 0.495
    rect metal1 1.735 0.38 [east 5.215] 0.61

    # CLK from stage to stage, low enough that CIN and COUT_N pass over it
    # at their sum-stage pads
    cut viali 0.68 0.87
    rect metal1 0.535 0.755 0.825 0.985
    rect metal1 0.535 0.75  [expr {$width - 0.545}] 0.89
    cut viali [expr {$width - 0.69}] 0.87
    rect metal1 [expr {$width - 0.835}] 0.755 [expr {$width - 0.545}] 0.985

    # Routers land on A and B at their pads' track points and on COUT and
    # SUM at y 2.21, so CIN and COUT_N each step up a track beside A and B,
    # and CLKB takes the top track only east of the SUM pad, 0.14 um clear
    # of a via's metal 1 there.

    # CIN raised past A to the sum stage's C pad
    cut viali 2.17 1.19
    rect metal1 2.025 1.075 2.315 1.305
    rect metal1 2.055 1.12  [east 5.775] 1.26
    rect metal1 [east 5.635] 1.12 [east 5.775] 1.60
    rect metal1 [east 5.635] 1.46 [expr {$width - 2.825}] 1.60
    cut viali [expr {$width - 2.97}] 1.16
    rect metal1 [expr {$width - 3.115}] 1.045 [expr {$width - 2.825}] 1.60

    # COUT_N raised past B, then down under the sum stage's X strap to the
    # MK pad
    rect metal1 1.27  1.45  [east 4.085] 1.59
    rect metal1 [east 3.725] 1.415 [east 4.015] 1.645
    rect metal1 [east 3.945] 1.45  [east 4.085] 1.94
    rect metal1 [east 3.945] 1.80  [expr {$width - 2.36}] 1.94
    rect metal1 [expr {$width - 2.59}] 1.045 [expr {$width - 2.36}] 1.94
    cut viali [expr {$width - 1.38}] 1.16
    rect metal1 [expr {$width - 2.59}] 1.045 [expr {$width - 1.235}] 1.275

    # CLKB, top track east of SUM, down to the T2S source
    cut viali 2.06 1.845
    rect metal1 1.915 1.73  2.205 1.96
    rect metal1 1.945 1.80  [east 3.805] 1.94
    rect metal1 [east 3.665] 1.80 [east 3.805] 2.28
    rect metal1 [east 3.665] 2.14 [expr {$width - 1.935}] 2.28
    rect locali [expr {$width - 2.14}] 1.93 [expr {$width - 1.97}] 2.12
    cut viali [expr {$width - 2.055}] 2.035
    rect metal1 [expr {$width - 2.175}] 1.89 [expr {$width - 1.935}] 2.28

    # =======================================================================
    # Pins
    # =======================================================================
    pin A    locali [east 5.60]  1.075 [east 6.20]  1.245 input  signal
    pin B    locali [east 4.565] 1.415 [east 4.735] 1.645 input  signal
    pin CIN  locali 1.675 0.995 1.845 1.325 input  signal
    pin CLK  locali 0.515 0.785 0.845 0.955 input  signal
    pin CLKB locali 1.815 1.76  2.145 1.93  input  signal
    supply_pins
    pin COUT locali {*}$full_adder(cout) output signal
    pin SUM  locali {*}$full_adder(sum)  output signal

    # inner stage outputs, labels only so that they stay off the LEF
    box [internal 1.015] [internal 0.255] [internal 1.185] [internal 0.585]
    label COUT_N c locali
    box [internal [expr {$width - 1.5}]] [internal 2.29] [internal [expr {$width - 1.3}]] [internal 2.46]
    label SUM_N c locali

    template_end
}

# ===========================================================================
# Output inverters of drive 1: COUT MNC V MNS SUM
# ===========================================================================
proc output_inverters_1 {} {
    global full_adder
    rect ndiff 2.385 0.235 3.475 0.655
    rect pdiff 2.385 1.485 3.475 2.135
    foreach x {2.51 2.93 3.35} {
        cut ndiffc $x 0.42
        foreach y {1.63 1.97} { cut pdiffc $x $y }
    }
    rect poly 2.645 0.105 2.795 2.39
    rect poly 3.065 0.105 3.215 2.39

    # COUT_N comes over the top from the T2C gate, SUM_N from a contact east
    rect poly 1.845 2.24  2.795 2.39
    rect poly 3.065 2.24  3.63  2.39
    poly_contact 3.795 2.375 x

    rect locali 2.425 0.255 2.595 2.295
    rect locali 2.31  2.055 2.595 2.295
    rect locali 3.265 0.255 3.435 2.295
    rect locali 3.23  2.055 3.435 2.295
    rect locali 2.845 0     3.015 0.585
    rect locali 2.845 1.465 3.015 2.72

    set full_adder(cout) {2.31 2.055 2.595 2.295}
    set full_adder(sum)  {3.23 2.055 3.435 2.295}
}

# ===========================================================================
# Output inverters of drive 2: V MNC COUT MNC V MNS SUM MNS V
# ===========================================================================
# COUT and SUM sit on the li1 tracks at x 2.99 and 3.91, where their pads
# widen to take a router's mcon.
proc output_inverters_2 {} {
    global full_adder
    rect ndiff 2.465 0.235 4.395 0.655
    rect pdiff 2.465 1.485 4.395 2.135
    foreach x {2.59 3.01 3.43 3.85 4.27} {
        cut ndiffc $x 0.42
        foreach y {1.63 1.97} { cut pdiffc $x $y }
    }
    foreach x {2.725 3.145 3.565 3.985} {
        rect poly $x 0.105 [expr {$x + 0.15}] 2.39
    }

    # COUT_N comes over the top from the T2C gate, SUM_N from a contact east
    rect poly 1.845 2.24  3.295 2.39
    rect poly 3.565 2.24  [east 3.63] 2.39
    poly_contact [east 3.795] 2.375 x

    # VGND and VPWR on the outer and middle columns
    foreach x {2.59 3.43 4.27} {
        rect locali [expr {$x - 0.085}] 0     [expr {$x + 0.085}] 0.585
        rect locali [expr {$x - 0.085}] 1.465 [expr {$x + 0.085}] 2.72
    }

    rect locali 2.925 0.255 3.095 2.295
    rect locali 2.905 2.055 3.095 2.295
    rect locali 3.765 0.255 3.935 2.295
    rect locali 3.765 2.055 3.995 2.295

    set full_adder(cout) {2.905 2.055 3.095 2.295}
    set full_adder(sum)  {3.765 2.055 3.995 2.295}
}
