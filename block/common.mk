# ---------------------------------------------------------------------------
# common.mk  ORFS settings shared by the routed blocks
# ---------------------------------------------------------------------------
# OCFTL is the repository's root, BLOCK_BUILD the block's run folder; the
# top Makefile sets both.
export PLATFORM            = sky130hd
export DESIGN_NICKNAME     = $(DESIGN_NAME)

# ===========================================================================
# Netlist
# ===========================================================================
# The gate netlist of block/gen_netlist.py goes in as it is, with no synthesis
export VERILOG_FILES       = $(BLOCK_BUILD)/$(DESIGN_NAME).v
export SYNTH_NETLIST_FILES = $(BLOCK_BUILD)/$(DESIGN_NAME).v

# ===========================================================================
# Floorplan and placement
# ===========================================================================
export CORE_UTILIZATION    = 40
export PLACE_DENSITY       = 0.50
export OR_SEED             = 1

# ===========================================================================
# Kept cells
# ===========================================================================
# The window drivers, the adder and chain bits and the nets they drive stay
# as drawn (block/hooks/keep.tcl), with dont_touch lifted while the power
# grid connects them
export PRE_FLOORPLAN_TCL = $(OCFTL)/block/hooks/keep.tcl
export PRE_PDN_TCL       = $(OCFTL)/block/hooks/release.tcl
export POST_PDN_TCL      = $(OCFTL)/block/hooks/keep.tcl

# write_ref_sdc.tcl drops the clock's waveform after global routing; the
# flow erases SDC_FILE by then, so the hook reads BLOCK_SDC
export POST_GLOBAL_ROUTE_TCL = $(OCFTL)/block/hooks/clock.tcl
export BLOCK_SDC             = $(SDC_FILE)

# ===========================================================================
# Library
# ===========================================================================
OCFTL_CELLS             = ocftl_inv_1 ocftl_carryb_1 ocftl_sumb_1 ocftl_fa_1 ocftl_clkinv_2 ocftl_fa_2 ocftl_ha_1
export ADDITIONAL_LEFS  = $(foreach cell,$(OCFTL_CELLS),$(OCFTL)/lef/$(cell).lef)
export ADDITIONAL_LIBS  = $(OCFTL)/lib/ocftl__tt_025C_1v80.lib
export ADDITIONAL_GDS   = $(foreach cell,$(OCFTL_CELLS),$(OCFTL)/build/gds/$(cell).gds)

# Only the netlist places OCFTL cells: CTS took ocftl_clkinv_2 for its dummy
# loads, and the resizer could take any of them for a plain inverter.
export DONT_USE_CELLS   = ocftl_*
