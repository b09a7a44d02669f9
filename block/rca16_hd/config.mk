# ---------------------------------------------------------------------------
# config.mk  ORFS design of the kit fa_1 reference adder
# ---------------------------------------------------------------------------
export DESIGN_NAME = rca16_hd
include $(OCFTL)/block/common.mk

export SDC_FILE    = $(OCFTL)/block/rca16_hd/constraint.sdc
