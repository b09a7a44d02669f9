# ---------------------------------------------------------------------------
# ocftl_sumb_1.tcl  layout of the EE-FTL inverted sum stage
# ---------------------------------------------------------------------------
source layout/template.tcl

template_begin ocftl_sumb_1 10

# The sum stage on the compact core (template.tcl, sum_stage), with T1 and
# T3 of 0.42 um: a weaker pull-up lets SUM_N fall soon after K_N rises, and
# the sum stage's glitch of the pre-evaluation ends sooner.
sum_stage 0 1

# ===========================================================================
# Pins
# ===========================================================================
pin A     locali 1.89  1.42  4.075 1.59  input  signal
pin B     locali 3.375 1.915 3.705 2.085 input  signal
pin C     locali 2.805 1.075 3.135 1.245 input  signal
pin K_N   locali 1.215 1.075 1.545 1.245 input  signal
pin CLK   locali 0.525 0.785 0.855 0.955 input  signal
pin CLKB  locali 1.89  1.76  2.22  1.93  input  signal
supply_pins
pin SUM_N locali 0.175 1.76  0.345 2.46  output signal

template_end
quit -noprompt
