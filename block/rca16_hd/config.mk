# ---------------------------------------------------------------------------
# config.mk  ORFS design of the kit fa_1 reference adder
# ---------------------------------------------------------------------------
export DESIGN_NAME = rca16_hd
include $(OCFTL)/block/common.mk

export SDC_FILE    = $(OCFTL)/block/rca16_hd/constraint.sdc

# ===========================================================================
# Adder cells
# ===========================================================================
# the sixteen fa_1 cells and their carry and sum nets stay as drawn, as the
# cells of rca16_ocftl do
export PRE_FLOORPLAN_TCL = $(OCFTL)/block/hooks/keep.tcl
export PRE_PDN_TCL       = $(OCFTL)/block/hooks/release.tcl
export POST_PDN_TCL      = $(OCFTL)/block/hooks/keep.tcl
