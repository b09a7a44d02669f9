# ---------------------------------------------------------------------------
# template.tcl  unithd cell frame for Magic layout scripts
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] rules.tcl]
rules_load [file join [file dirname [info script]] rules.tsv]

set template(grid) 200

# ===========================================================================
# Drawing
# ===========================================================================
proc internal {value} {
    global template
    return [expr {round($value * $template(grid))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

# square cut of 0.17 um centred on (x, y)
proc cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# poly contact with its pad; the wide side of the pad runs along the axis given
proc poly_contact {x y {axis x}} {
    cut polycont $x $y
    if {$axis eq "x"} {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    } else {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    }
}

# ===========================================================================
# Frame
# ===========================================================================
proc template_begin {name sites} {
    global template
    set template(name)   $name
    set template(width)  [expr {$sites * [rule site_width]}]
    set template(height) [rule cell_height]
    set template(ports)  0
    set width  $template(width)
    set height $template(height)

    drc off
    snap internal
    load $name -silent
    select top cell
    erase *
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"

    # wells
    set side [rule nwell_side]
    rect nwell [expr {-$side}] [rule nwell_bottom] [expr {$width + $side}] [rule nwell_top]
    rect pwell 0 0 $width [rule pwell_top]

    # implants reach the cell edges so that rows abut
    property MASKHINTS_NSDM "0 [internal [rule nsdm_bottom]] [internal $width] [internal [rule nsdm_top]]"
    property MASKHINTS_PSDM "0 [internal [rule psdm_bottom]] [internal $width] [internal [rule psdm_top]]"
    property MASKHINTS_NPC  "0 [internal [rule npc_bottom]] [internal $width] [internal [rule npc_top]]"

    # Every kit cell, fill and tap included, carries hvtp up to the VPWR edge.
    # A band of the least hvtp width (hvtp.1) along that edge keeps their hvtp
    # from meeting ours or each other's only at a corner across a shared rail.
    # Our pfets are not hvt, so their gates end 0.18 um below it (hvtp.4).
    set band 0.38
    set top  [rule hvtp_top]
    property MASKHINTS_HVTP "0 [internal [expr {$top - $band}]] [internal $width] [internal $top]"

    # Magic paints only the generic fets; areaid.standardc in the GDS makes
    # them standard-cell devices wherever the GDS is read back
    property MASKHINTS_STDCELL "0 0 [internal $width] [internal $height]"

    # rails
    set m1 [rule met1_rail_half]
    set li [rule li_rail_half]
    foreach rail_y [list 0 $height] {
        rect metal1 0 [expr {$rail_y - $m1}] $width [expr {$rail_y + $m1}]
        rect locali 0 [expr {$rail_y - $li}] $width [expr {$rail_y + $li}]
        for {set site 0} {$site < $sites} {incr site} {
            cut viali [expr {[rule mcon_rail_offset] + $site * [rule mcon_rail_pitch]}] $rail_y
        }
    }
}

# label a port on the given layer over the box x1 y1 x2 y2
proc pin {name layer x1 y1 x2 y2 class use} {
    global template
    incr template(ports)
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name c $layer
    port make $template(ports)
    port class $class
    port use $use
}

# supplies in the kit's port order after the inputs
proc supply_pins {} {
    global template
    set width $template(width)
    set height $template(height)
    set m1 [rule met1_rail_half]
    # one label a box, so rails and wells are labelled at different sites
    pin VGND metal1 0.605 -0.085 0.775 0.085 bidirectional ground
    pin VNB  pwell  0.145 -0.085 0.315 0.085 bidirectional ground
    pin VPB  nwell  0.145 [expr {$height - 0.085}] 0.315 [expr {$height + 0.085}] bidirectional power
    pin VPWR metal1 0.605 [expr {$height - 0.085}] 0.775 [expr {$height + 0.085}] bidirectional power
}

proc template_end {} {
    global template
    set name $template(name)
    file mkdir build/mag build/gds build/lef
    select top cell
    # save from inside the folder, because a path in save renames the cell
    set top [pwd]
    cd build/mag
    save $name
    cd $top
    gds write build/gds/$name.gds
    lef write build/lef/$name.lef
}

# ===========================================================================
# Compact EE-FTL stage core
# ===========================================================================
# One EE-FTL stage without its pull-downs and without T2: nfets X T4 VGND T6
# Y in a 0.36 um strip from the cell edge, and pfets Y T3 P T1 VPWR of
# 0.42 um above them. T1 shares the T6 column; T4 joins it through a strap
# that carries the CLK pad. T3 sits over the T4 column with its X pad above
# the CLK pad, where X runs straight up from the T4 drain. The stage output
# Y leaves the nfet by metal 1 along the bottom and up the cell edge to the
# pfet drain, so no li column stands beside the Y contact: the first
# pull-down gate follows T6 with its pad right over the Y contact, and T2
# goes over the pull-downs, where the caller (sum_stage) places it.
#
# The first pull-down gate starts 1.305 um from the edge, 0.045 um beyond
# the contacted pitch of the row: the 0.36 um strip must widen to 0.65 um
# at least 0.075 um from T6's endcap (poly.4) and 0.25 um before that gate
# (poly.7).
#
# The core needs pull-ups of 0.42 um. With 0.65 um pfets the X pad's
# contact must stay 0.235 um under them (licon.9), level with the CLK pad,
# and the two pads no longer fit side by side over T4; the CLK pad cannot
# move onto the T6 column either, since the 0.65 um strip must then stand
# 0.19 um from its contact (licon.14) and 0.25 um from the first pull-down
# gate (poly.7) at once. The carry stages, with pull-ups of 0.65 um, keep
# the core of ocftl_inv_1.
#
#   edge   the x of the cell edge at the core's outer side
#   dir    1 when the core runs to the right of edge, -1 when to the left
#
# Fixed points, as distances from edge: X 0.26, T4 and T3 0.40-0.55,
# VGND 0.69, T6 and T1 0.83-0.98, Y 1.12, VPWR 1.115, 0.65 um strip from
# 1.055, first pull-down gate from 1.305, CLK pad (0.69, 0.87), X pad
# (0.475, 1.39), X metal 1 landing (0.63, 1.39), Y pfet contact
# (0.26, 1.925), VPWR contact (1.115, 1.925).
proc core_x {edge dir d} {
    return [expr {$edge + $dir * $d}]
}

proc core_rect {layer edge dir d1 y1 d2 y2} {
    set a [core_x $edge $dir $d1]
    set b [core_x $edge $dir $d2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc stage_core {edge dir} {
    # nfets: X T4 VGND T6 Y, 0.36 um up to the step
    core_rect ndiff $edge $dir 0.135 0.235 1.055 0.595
    foreach d {0.26 0.69 1.12} { cut ndiffc [core_x $edge $dir $d] 0.42 }

    # CLK: T4, the strap with its pad, and the T6 column on up as T1
    core_rect poly $edge $dir 0.40 0.105 0.55 0.82
    core_rect poly $edge $dir 0.40 0.67  0.98 0.82
    core_rect poly $edge $dir 0.83 0.105 0.98 2.265
    poly_contact [core_x $edge $dir 0.69] 0.87 x

    # pfets: Y T3 P T1 VPWR, top edge fixed under the hvtp band
    core_rect pdiff $edge $dir 0.135 1.715 1.24 2.135
    cut pdiffc [core_x $edge $dir 0.26]  1.925
    cut pdiffc [core_x $edge $dir 1.115] 1.925

    # T3 over the T4 column, its X pad 0.22 um over the CLK pad and its
    # contact 0.235 um under the pfets (licon.9)
    core_rect poly $edge $dir 0.40 1.225 0.55 2.265
    poly_contact [core_x $edge $dir 0.475] 1.39 y

    # X: T4 drain up to the T3 pad and on to the metal 1 landing
    core_rect locali $edge $dir 0.175 0.255 0.345 1.475
    core_rect locali $edge $dir 0.175 1.305 0.715 1.475

    # CLK pad, VGND, and the Y nfet contact kept low
    core_rect locali $edge $dir 0.525 0.785 0.855 0.955
    core_rect locali $edge $dir 0.605 0     0.775 0.585
    core_rect locali $edge $dir 1.035 0.255 1.205 0.585

    # Y: metal 1 from the nfet drain along the bottom and up the edge to
    # the pfet drain, 0.14 um high under the CLK pad so that a via stack
    # on the pad clears it
    cut viali [core_x $edge $dir 1.12] 0.495
    core_rect metal1 $edge $dir 0.975 0.38 1.265 0.61
    core_rect metal1 $edge $dir 0.145 0.38 1.265 0.52
    core_rect metal1 $edge $dir 0.145 0.38 0.375 2.07
    cut viali [core_x $edge $dir 0.26] 1.925

    # pfet drain and VPWR contacts; the cell runs them on to where they go
    core_rect locali $edge $dir 0.175 1.76 0.345 2.09
    core_rect locali $edge $dir 0.95  1.84 1.28  2.01
}

# ===========================================================================
# Stage head on the compact core
# ===========================================================================
# The core with the first two pull-down gates, the VGND contact after them
# and T2, drawn from the cell edge at edge inward:
#   nfets  X T4 VGND T6 Y G1 . G2 VGND, 0.65 um from the step
#   pfets  Y T3 P T1 VPWR (the core), then T2 over G2
# G1 follows T6 0.045 um off the contacted pitch: T6's endcap must stand
# 0.075 um from the 0.65 um strip (poly.4) and the strip 0.25 um beyond G1
# (poly.7). T2 starts 0.27 um from the core's pfets; G2 pads toward the
# VGND contact. The caller draws what lies between G1 and G2 and beyond,
# and joins the pads to its nets:
#   G1 pad (1.38, 1.16), G2 pad (1.89, 1.16), CLK pad (0.69, 0.87),
#   CLKB at the T2 source (2.055, 1.845), T2 gate pad (1.845, 2.375) on the
#   Y run along the top from the core's pfet drain.
proc stage_head {edge dir} {
    stage_core $edge $dir
    core_rect ndiff $edge $dir 1.055 0.235 2.135 0.885

    # G1, G2 and their pads
    core_rect poly $edge $dir 1.305 0.105 1.455 1.16
    core_rect poly $edge $dir 1.725 0.105 1.875 1.16
    poly_contact [core_x $edge $dir 1.38] 1.16 y
    poly_contact [core_x $edge $dir 1.89] 1.16 x
    core_rect locali $edge $dir 1.215 1.075 1.545 1.245
    core_rect locali $edge $dir 1.725 1.075 2.055 1.245

    # VGND contact low, down to the rail
    cut ndiffc [core_x $edge $dir 2.01] 0.40
    core_rect locali $edge $dir 1.925 0     2.095 0.485
    core_rect locali $edge $dir 1.845 0.315 2.175 0.485

    # T2 over G2, raised so that its endcap clears the G2 pad and its gate
    # contact fits above it
    core_rect pdiff $edge $dir 1.51 1.635 2.19 2.055
    core_rect poly  $edge $dir 1.77 1.505 1.92 2.375
    cut pdiffc [core_x $edge $dir 1.635] 1.845
    cut pdiffc [core_x $edge $dir 2.055] 1.845
    poly_contact [core_x $edge $dir 1.845] 2.375 x

    # Y: the core's pfet drain up to the top and along it to the T2 gate
    core_rect locali $edge $dir 0.175 2.09  0.345 2.46
    core_rect locali $edge $dir 0.175 2.29  2.01  2.46

    # X at the T2 drain, CLKB at its source
    core_rect locali $edge $dir 1.55 1.475 1.72 2.01
    core_rect locali $edge $dir 1.89 1.76  2.22 1.93

    # X in metal 1 from the core's landing to the T2 drain, high enough
    # that a via on the G1 pad clears it
    cut viali [core_x $edge $dir 0.63]  1.39
    cut viali [core_x $edge $dir 1.635] 1.56
    core_rect metal1 $edge $dir 0.515 1.245 0.745 1.585
    core_rect metal1 $edge $dir 0.515 1.445 1.78  1.585
    core_rect metal1 $edge $dir 1.49  1.445 1.78  1.675

    # VPWR: the core's contact up to a metal 1 strap from its rail
    core_rect locali $edge $dir 0.95 1.84 1.28 2.12
    cut viali [core_x $edge $dir 1.115] 2.035
    core_rect metal1 $edge $dir 0.97 1.92 1.26 2.48
}

# ===========================================================================
# EE-FTL sum stage on the compact core
# ===========================================================================
# SUM_N = !(K_N & (A | B | C) | A & B & C), the stage of ocftl_sumb_1 and
# the sum stage of ocftl_fa_1, on the stage head (K_N on G1, A on G2):
#   nfets  X T4 VGND T6 SUM_N MK M MA1 VGND MB1 M MC1 VGND MC2 S2 MB2 S1 MA2 SUM_N
# MB1 stands 0.075 um beyond the end of T2 so that it can rise to the B
# strap. The cell adds the pins and joins the pads to its nets:
#   K_N pad (1.38, 1.16), A run at y 1.42-1.59 from 1.89 to 4.075,
#   C pad (2.97, 1.16), B pad (3.54, 2.00), CLK pad (0.69, 0.87),
#   CLKB at the T2 source (2.055, 1.845), T2 gate pad (1.845, 2.375) on the
#   SUM_N run along the top from the core's pfet drain,
#   SUM_N metal 1 along the bottom to the last contact (4.11, 0.42).
proc sum_stage {edge dir} {
    stage_head $edge $dir
    core_rect ndiff $edge $dir 1.055 0.235 4.235 0.885

    # MC1 and MC2 bridged over their VGND; MB1 and MB2 strapped above,
    # with the B pad on top of MB2; MA2 pads over the last SUM_N contact
    core_rect poly $edge $dir 2.265 0.105 2.415 1.655
    core_rect poly $edge $dir 2.685 0.105 2.835 1.11
    core_rect poly $edge $dir 3.105 0.105 3.255 1.11
    core_rect poly $edge $dir 3.465 0.105 3.615 2.00
    core_rect poly $edge $dir 3.405 1.505 3.615 2.00
    core_rect poly $edge $dir 3.825 0.105 3.975 1.16
    core_rect poly $edge $dir 2.685 0.96  3.255 1.11
    core_rect poly $edge $dir 2.265 1.505 3.615 1.655
    poly_contact [core_x $edge $dir 2.97] 1.16 x
    poly_contact [core_x $edge $dir 3.54] 2.00 y
    poly_contact [core_x $edge $dir 3.99] 1.16 x

    # M contacts high and the second VGND contact low, so that the M strap
    # passes above them
    foreach d {1.59 2.55} { cut ndiffc [core_x $edge $dir $d] 0.57 }
    cut ndiffc [core_x $edge $dir 2.97] 0.40
    cut ndiffc [core_x $edge $dir 4.11] 0.42

    # C, B and A pads
    core_rect locali $edge $dir 2.805 1.075 3.135 1.245
    core_rect locali $edge $dir 3.375 1.915 3.705 2.085
    core_rect locali $edge $dir 3.825 1.075 4.155 1.245

    # A: MA1 pad up beside the T2 drain, across over the B strap and the C
    # pad, and down to the MA2 pad
    core_rect locali $edge $dir 1.89  1.075 2.06  1.59
    core_rect locali $edge $dir 1.89  1.42  4.075 1.59
    core_rect locali $edge $dir 3.905 1.075 4.075 1.59

    # M strap over the VGND contact between its two contacts
    foreach d {1.59 2.55} {
        core_rect locali $edge $dir [expr {$d - 0.085}] 0.405 [expr {$d + 0.085}] 0.825
    }
    core_rect locali $edge $dir 1.505 0.655 2.635 0.825
    core_rect locali $edge $dir 2.885 0     3.055 0.485
    core_rect locali $edge $dir 2.805 0.315 3.135 0.485

    # SUM_N: the last contact low, joined to the core by metal 1 along the
    # bottom
    core_rect locali $edge $dir 4.025 0.255 4.195 0.585
    cut viali [core_x $edge $dir 4.11] 0.495
    core_rect metal1 $edge $dir 0.975 0.38 4.255 0.61
}
