# ---------------------------------------------------------------------------
# ocftl_inv_1.tcl  layout of the EE-FTL inverter stage
# ---------------------------------------------------------------------------
source layout/template.tcl

template_begin ocftl_inv_1 5

# ===========================================================================
# Nfets: X T4 VGND T6 Y T5 VGND, one strip
# ===========================================================================
# 0.36 um up to the step, 0.65 um for T5
rect ndiff 0.135 0.235 1.40  0.595
rect ndiff 1.40  0.235 2.125 0.885

# T4 and T1 share the CLK column; T6 joins it through the strap
rect poly 0.40 0.105 0.55 2.265
rect poly 0.83 0.105 0.98 0.82
rect poly 0.40 0.67  0.98 0.82
rect poly 1.71 0.105 1.86 1.16

foreach x {0.26 0.69 1.12 1.57 2.00} { cut ndiffc $x 0.42 }

# ===========================================================================
# Pfets: VPWR T1 P T3 Y, then X T2 CLKB, gates below the hvtp band
# ===========================================================================
rect pdiff 0.135 1.485 1.175 2.135
rect poly  0.76  1.215 0.91  2.265
foreach y {1.63 1.97} {
    cut pdiffc 0.26 $y
    cut pdiffc 1.05 $y
}

# raised so that the T2 endcap clears the A pad and its contact fits above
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

# A below the T2 endcap, T2 above its strip
poly_contact 1.91  1.16  x
poly_contact 1.785 2.375 x

# ===========================================================================
# Local interconnect
# ===========================================================================
# X: nfet drain, T3 gate, T2 drain
rect locali 0.175 0.255 0.345 1.295
rect locali 0.175 1.125 1.655 1.295
rect locali 1.065 1.08  1.395 1.295
rect locali 1.485 1.125 1.655 2.01

# CLK, A and CLKB pads
rect locali 0.525 0.785 0.855 0.955
rect locali 1.825 0.995 2.08  1.325
rect locali 1.915 1.68  2.085 2.01

# VGND and VPWR
rect locali 0.605 0     0.775 0.585
rect locali 1.915 0     2.085 0.585
rect locali 0.175 1.465 0.345 2.72

# Y: nfet drain, T3 drain and the run to the T2 gate
rect locali 0.965 0.255 1.655 0.61
rect locali 0.965 1.465 1.135 2.46
rect locali 0.965 2.29  1.95  2.46

# ===========================================================================
# Metal 1: Y, crossing the X run
# ===========================================================================
cut viali 1.05 0.525
cut viali 1.05 1.63
rect metal1 0.935 0.38 1.165 1.775

# ===========================================================================
# Pins
# ===========================================================================
pin A    locali 1.825 0.995 2.08  1.325 input  signal
pin CLK  locali 0.525 0.785 0.855 0.955 input  signal
pin CLKB locali 1.915 1.68  2.085 2.01  input  signal
supply_pins
pin Y    locali 0.965 0.255 1.655 0.61  output signal

template_end
quit -noprompt
