# ---------------------------------------------------------------------------
# ocftl_carryb_1.tcl  layout of the EE-FTL inverted carry stage
# ---------------------------------------------------------------------------
source layout/template.tcl

template_begin ocftl_carryb_1 10

# ===========================================================================
# Nfets: X T4 VGND T6 COUT_N MC1 N2 MA2 VGND, then
#        N2 MB2 VGND MB1 N1 MA1 COUT_N
# ===========================================================================
# 0.36 um up to the step, 0.65 um from MC1 on
rect ndiff 0.135 0.235 1.40  0.595
rect ndiff 1.40  0.235 2.70  0.885
rect ndiff 2.97  0.235 4.44  0.885

# T4 and T1 share the CLK column; T6 joins it through the strap
rect poly 0.40  0.105 0.55  2.265
rect poly 0.83  0.105 0.98  0.82
rect poly 0.40  0.67  0.98  0.82

# MC1
rect poly 1.71  0.105 1.86  1.16

# MB2 and MB1 strapped over their VGND, MA2 and MA1 arched over the B pad
rect poly 3.235 0.105 3.385 1.11
rect poly 3.665 0.105 3.815 1.11
rect poly 3.235 0.96  3.815 1.11
rect poly 2.285 0.105 2.435 1.655
rect poly 4.025 0.105 4.175 1.655
rect poly 2.285 1.505 4.175 1.655

# VGND sits low in the wide strips so that N2 passes above it
foreach x {0.26 0.69 1.12 1.57} { cut ndiffc $x 0.42 }
foreach x {2.575 3.525}         { cut ndiffc $x 0.40 }
foreach x {2.00 3.095}          { cut ndiffc $x 0.74 }
foreach y {0.40 0.74}           { cut ndiffc 4.315 $y }

# ===========================================================================
# Pfets: VPWR T1 P T3 COUT_N, then X T2 CLKB, gates below the hvtp band
# ===========================================================================
rect pdiff 0.135 1.485 1.175 2.135
rect poly  0.76  1.215 0.91  2.265
foreach y {1.63 1.97} {
    cut pdiffc 0.26 $y
    cut pdiffc 1.05 $y
}

# raised so that the T2 endcap clears the C pad and its contact fits above
rect pdiff 1.445 1.635 2.125 2.055
rect poly  1.71  1.505 1.86  2.375
cut pdiffc 1.57 1.845
cut pdiffc 2.00 1.845

# ===========================================================================
# Gate contacts
# ===========================================================================
# CLK low and T3 to its right, pads 0.21 um apart
poly_contact 0.69  0.87  x
poly_contact 1.23  1.165 x
rect poly    0.76  1.215 1.23 1.365

# C below the T2 endcap, T2 above its strip
poly_contact 1.91  1.16  x
poly_contact 1.785 2.375 x

# B between its gates
poly_contact 3.525 1.16  x

# A kept low enough on the arch that its npc merges with the band; a gap
# under 0.27 um between them breaks npc.2
poly_contact 2.99  1.53  x

# ===========================================================================
# Local interconnect
# ===========================================================================
# X: nfet drain, T3 gate, T2 drain
rect locali 0.175 0.255 0.345 1.295
rect locali 0.175 1.125 1.655 1.295
rect locali 1.065 1.08  1.395 1.295
rect locali 1.485 1.125 1.655 2.01

# CLK, C, B, A and CLKB pads
rect locali 0.525 0.765 0.855 0.955
rect locali 1.825 0.995 2.16  1.325
rect locali 3.36  1.075 3.69  1.28
rect locali 2.905 1.365 3.075 1.695
rect locali 1.915 1.68  2.16  2.01

# VGND and VPWR
rect locali 0.605 0     0.775 0.585
foreach x {2.575 3.525} {
    rect locali [expr {$x - 0.085}] 0     [expr {$x + 0.085}] 0.485
    rect locali [expr {$x - 0.165}] 0.315 [expr {$x + 0.165}] 0.485
}
rect locali 0.175 1.465 0.345 2.72

# N2: between MC1 and MA2, across the break to MB2
rect locali 1.835 0.655 3.26  0.825

# COUT_N: first strip, T3 drain, T2 gate, then down to the second strip
rect locali 0.965 0.255 1.655 0.61
rect locali 0.965 1.465 1.135 2.46
rect locali 0.965 2.29  4.40  2.46
rect locali 4.23  0.315 4.40  2.46

# lower COUT_N contact enclosed sideways, since the rail leaves no room below
rect locali 4.15  0.315 4.48  0.485

# ===========================================================================
# Metal 1: COUT_N, crossing the X run
# ===========================================================================
cut viali 1.05 0.525
cut viali 1.05 1.63
rect metal1 0.935 0.38 1.165 1.775

# ===========================================================================
# Pins
# ===========================================================================
pin A    locali 2.905 1.365 3.075 1.695 input  signal
pin B    locali 3.36  1.075 3.69  1.28  input  signal
pin C    locali 1.825 0.995 2.16  1.325 input  signal
pin CLK  locali 0.525 0.765 0.855 0.955 input  signal
pin CLKB locali 1.915 1.68  2.16  2.01  input  signal
supply_pins
pin COUT_N locali 4.23 0.315 4.40  2.46  output signal

template_end
quit -noprompt
