# ---------------------------------------------------------------------------
# config.mk  ORFS design of the alternating EE-FTL adder
# ---------------------------------------------------------------------------
export DESIGN_NAME = rca16_ocftl
include $(OCFTL)/block/common.mk
include $(OCFTL)/block/eeftl.mk

export SDC_FILE    = $(OCFTL)/block/rca16_ocftl/constraint.sdc
