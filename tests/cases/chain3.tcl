# ---------------------------------------------------------------------------
# chain3.tcl  OpenSTA run of the three-stage ocftl_inv_1 chain
# ---------------------------------------------------------------------------
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design chain3

create_clock -name clk -period 10 [get_ports CLK]
set_input_delay 0 -clock clk [get_ports {IN CLKB}]
set_output_delay 0 -clock clk [get_ports OUT]
set_load 0.002 [get_nets {y1 y2}]
set_load 0.002 [get_ports OUT]

# CLK reaches every output through the C-Q arc, so the chain is part of the
# clock network and its arcs are printed only in the expanded format.
report_checks -from [get_ports CLK] -through [get_pins stage1/Y] -through [get_pins stage2/Y] \
    -to [get_ports OUT] -format full_clock_expanded -fields {input_pins} -digits 4
exit
