# ---------------------------------------------------------------------------
# ocftl_inv_1.tcl  layout of the EE-FTL inverter stage
# ---------------------------------------------------------------------------
source layout/template.tcl

template_begin ocftl_inv_1 6

# ===========================================================================
# Nfets: X T4 VGND T6 Y T5 VGND, one strip
# ===========================================================================
rect ndiff 0.145 0.235 1.9   0.595
rect ndiff 1.9   0.235 2.615 0.885

# T4 reset of X, T6 reset of Y, T5 pull-down
rect poly   0.41 0.105 0.56 0.82
rect poly   1.36 0.105 1.51 2.265
rect poly   2.20 0.105 2.35 1.2

# CLK strap from T4 to the T6 and T1 column
rect poly 0.41 0.67 1.51 0.82

foreach x {0.27 0.70 1.65} { cut ndiffc $x 0.42 }
cut ndiffc 2.49 0.385

# ===========================================================================
# Pfets: X T2 CLKB, then VPWR T1 P T3 Y, gates below the hvtp band
# ===========================================================================
rect pdiff  0.145 1.485 0.825 1.905
rect poly   0.41  1.355 0.56  2.14
cut pdiffc 0.27 1.695
cut pdiffc 0.70 1.695

rect pdiff  1.095 1.485 2.135 2.135
rect poly   1.72  1.0   1.87  2.265
foreach y {1.63 1.97} {
    cut pdiffc 1.22 $y
    cut pdiffc 2.01 $y
}

# ===========================================================================
# Gate contacts
# ===========================================================================
poly_contact 0.96  0.87  x
poly_contact 1.855 1.165 y
poly_contact 2.335 1.165 y
cut polycont 0.485 2.225
rect poly 0.35 2.06 0.62 2.39

# ===========================================================================
# Local interconnect
# ===========================================================================
# X: diffusion column and run to the T3 gate
rect locali 0.185 0.255 0.355 1.86
rect locali 0.185 1.125 1.77  1.295
rect locali 1.69  1.08  2.02  1.295

# CLK, A and CLKB pads
rect locali 0.60  0.765 1.125 0.955
rect locali 2.25  1.0   2.61  1.33
rect locali 0.615 1.53  0.785 1.87

# VGND and VPWR
rect locali 0.615 0     0.785 0.585
rect locali 2.405 0     2.575 0.55
rect locali 1.135 1.465 1.305 2.72

# Y: diffusion contacts and T2 gate
rect locali 1.565 0.255 1.735 0.61
rect locali 1.925 1.465 2.095 2.31
rect locali 0.32  2.14  0.65  2.31

# ===========================================================================
# Metal 1: Y
# ===========================================================================
cut viali 0.485 2.225
cut viali 2.01  2.225
cut viali 1.65  0.525
rect metal1 0.34  2.11 2.155 2.34
rect metal1 1.535 0.38 1.765 2.34

# ===========================================================================
# Pins
# ===========================================================================
pin A    locali 2.44  1.08  2.61  1.25  input  signal
pin CLK  locali 0.60  0.765 1.125 0.955 input  signal
pin CLKB locali 0.615 1.53  0.785 1.87  input  signal
supply_pins
pin Y    locali 1.925 1.465 2.095 1.87  output signal

template_end
quit -noprompt
