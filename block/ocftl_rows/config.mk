# ---------------------------------------------------------------------------
# config.mk  ORFS design of every row cell in one block
# ---------------------------------------------------------------------------
export DESIGN_NAME = ocftl_rows
include $(OCFTL)/block/common.mk
include $(OCFTL)/block/eeftl.mk

export SDC_FILE    = $(OCFTL)/block/ocftl_rows/constraint.sdc
