# ---------------------------------------------------------------------------
# ocftl_sumb_1.tcl  layout of the EE-FTL inverted sum stage
# ---------------------------------------------------------------------------
source layout/template.tcl

template_begin ocftl_sumb_1 11

# ===========================================================================
# Nfets: X T4 VGND T6 SUM_N MK M MA1 VGND MB1 M MC1 VGND MC2 MB2 MA2 SUM_N
# ===========================================================================
# 0.36 um up to the step, 0.65 um from MK on
rect ndiff 0.135 0.235 1.40  0.595
rect ndiff 1.40  0.235 4.925 0.885

# CLK column runs on up as T1; a strap picks up T6
rect poly 0.40 0.105 0.55 2.265
rect poly 0.83 0.105 0.98 0.82
rect poly 0.40 0.67  0.98 0.82
rect poly 1.71 0.105 1.86 1.16

# logic gates, A B C C B A from the left
set gates {2.575 3.005 3.435 3.865 4.225 4.585}
set tops  {2.075 1.655 1.295 1.295 1.655 2.075}
foreach x $gates top $tops {
    rect poly [expr {$x - 0.075}] 0.105 [expr {$x + 0.075}] $top
}

# diffusion contacts: x y
foreach {x y} {
    0.26  0.42
    0.69  0.42
    1.12  0.42
    1.57  0.42
    2.15  0.74
    2.79  0.40
    3.22  0.74
    3.65  0.42
    4.80  0.58
} {
    cut ndiffc $x $y
}

# ===========================================================================
# Pfets: VPWR T1 P T3 SUM_N, then X T2 CLKB, gates below the hvtp band
# ===========================================================================
# T1 and T3 of 0.42 um: a weaker pull-up lets SUM_N fall soon after K_N
# rises, and the sum stage's glitch of the pre-evaluation ends sooner
rect pdiff 0.135 1.715 1.175 2.135
rect poly  0.76  1.215 0.91  2.265
cut pdiffc 0.26 1.925
cut pdiffc 1.05 1.925

# T2 sits high so its endcap clears the K_N pad, with room for its contact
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

# K_N below the T2 endcap, T2 above its strip
poly_contact 1.91  1.16  x
poly_contact 1.785 2.375 x

# C pair bridged, B and A straps nested above it
rect poly    3.36  1.025 3.94 1.295
poly_contact 3.65  1.16  x

# B and C contacts sit low so that their NPC merges with the band; a gap
# of less than 0.27 um to it would fail npc.2.
rect poly    2.93  1.505 4.30 1.655
rect poly    2.87  1.365 3.14 1.655
poly_contact 3.005 1.20  y

rect poly    2.50  1.925 4.66 2.075
poly_contact 3.45  2.00  x

# ===========================================================================
# Local interconnect
# ===========================================================================
# X: nfet drain, T3 gate, T2 drain
rect locali 0.175 0.255 0.345 1.295
rect locali 0.175 1.125 1.655 1.295
rect locali 1.065 1.08  1.395 1.295
rect locali 1.485 1.125 1.655 2.01

# CLK, K_N and CLKB pads
rect locali 0.525 0.785 0.855 0.955
rect locali 1.825 0.995 2.08  1.325
rect locali 1.915 1.68  2.085 2.01

# M strap, kept under the K_N and B pads
rect locali 1.985 0.655 3.385 0.825

# C, B and A pads
rect locali 3.485 1.075 3.95  1.245
rect locali 2.92  1.035 3.09  1.365
rect locali 3.285 1.915 3.615 2.085
rect locali 3.365 1.85  3.535 1.915

# VGND and VPWR; the middle VGND pad is wide, not tall, to clear the M strap
rect locali 0.605 0     0.775 0.585
rect locali 2.625 0.315 2.955 0.485
rect locali 2.705 0     2.875 0.315
rect locali 3.565 0     3.735 0.585
rect locali 0.175 1.465 0.345 2.72

# SUM_N: nfet drains, T3 drain and the run over the top to the T2 gate
rect locali 0.965 0.255 1.655 0.61
rect locali 0.965 1.465 1.135 2.46
rect locali 0.965 2.29  4.885 2.46
rect locali 4.715 0.415 4.885 2.46

# ===========================================================================
# Metal 1: SUM_N, crossing the X run
# ===========================================================================
cut viali 1.05 0.525
cut viali 1.05 1.63
rect metal1 0.935 0.38 1.165 1.775

# ===========================================================================
# Pins
# ===========================================================================
pin A     locali 3.365 1.85  3.535 2.085 input  signal
pin B     locali 2.92  1.035 3.09  1.365 input  signal
pin C     locali 3.485 1.075 3.95  1.245 input  signal
pin K_N   locali 1.825 0.995 2.08  1.325 input  signal
pin CLK   locali 0.525 0.785 0.855 0.955 input  signal
pin CLKB  locali 1.915 1.68  2.085 2.01  input  signal
supply_pins
pin SUM_N locali 4.715 0.415 4.885 2.46  output signal

template_end
quit -noprompt
