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
