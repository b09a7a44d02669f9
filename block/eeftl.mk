# ---------------------------------------------------------------------------
# eeftl.mk  ORFS settings of the blocks with EE-FTL cells
# ---------------------------------------------------------------------------
# Clock tree synthesis must take the root clock net only: it otherwise
# buffers the carry nets, which the clock reaches through the C-Q arcs, and
# clones ocftl_clkinv_2 once for each stage it drives. CTS must reconnect the
# clock pins of the cells on the root net, so their dont_touch is lifted for
# that step alone, and the timing repair of the CTS step is skipped because
# it would run on them unprotected.
export PRE_CTS_TCL            = $(OCFTL)/block/hooks/pre_cts.tcl
export POST_CTS_TCL           = $(OCFTL)/block/hooks/keep.tcl
export CTS_ARGS               = -clk_nets clk -sink_clustering_enable -repair_clock_nets
export SKIP_CTS_REPAIR_TIMING = 1

# The window setup checks of the adder stay negative at tt under STA, whose
# ripple is slower than the bench's (doc/blocks.md), and repair_timing after
# global routing stops on them with ODB-0445 (no undo for a non-default rule).
# Every net it could repair is dont_touch, so global routing runs no repair.
export SKIP_INCREMENTAL_REPAIR = 1
