# ---------------------------------------------------------------------------
# Makefile  views, checks and sign-off of the OCFTL library
# ---------------------------------------------------------------------------
CELLS   := ocftl_inv_1 ocftl_carryb_1 ocftl_sumb_1 ocftl_fa_1 ocftl_clkinv_2 ocftl_fa_2 ocftl_ha_1
VENV    := .venv
PYTHON  := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG  := signoff/ocftl.toml
CHAR    := PYTHONPATH=python $(PYTHON) -m

# Corners of the sign-off Liberty, and those that only make corners writes
CORNERS       := tt_025C_1v80 ss_100C_1v60
EXTRA_CORNERS := ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80

SCHEMATICS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS    := $(CELLS:%=build/gds/%.gds)
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)
RESULTS    := $(CORNERS:%=build/char/%/results.json)
LIBERTY    := $(CORNERS:%=build/lib/ocftl__%.lib)
MODELS     := $(CELLS:%=build/verilog/%.v)
CHAR_CODE  := $(addprefix python/ocftl/,char.py cells.py measure.py models.py session.py templates/corner.sp.j2)

.PHONY: library venv schematics layouts extract characterise lef lib rules corners blocks block-views compare \
        datasheets bound chain-bench bench-char char-accuracy test hvtp4 signoff check pending clean
.DELETE_ON_ERROR:

# ===========================================================================
# Python environment
# ===========================================================================
# Every step that runs the project's Python depends on this, signoff's bench
# post-processing included (its post commands name .venv/bin/python).
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ===========================================================================
# Views
# ===========================================================================
# The routed blocks take the layouts and the committed LEF and Liberty, so
# they run beside the characterisation
library: schematics layouts extract
	$(MAKE) -j2 characterise blocks

schematics: $(SCHEMATICS)
layouts: $(LAYOUTS)

.SECONDEXPANSION:
build/xschem/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym cells/netlist.sh
	cells/netlist.sh $*

build/gds/%.gds: layout/cells/%.tcl layout/template.tcl layout/rules.tcl layout/rules.tsv
	@mkdir -p build/log
	$(MAGIC) layout/cells/$*.tcl > build/log/$*.magic.log 2>&1 || \
	    { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s $@ && test -s build/lef/$*.lef

build/gds/ocftl_fa_1.gds build/gds/ocftl_fa_2.gds: layout/full_adder.tcl

# Committed views are refreshed only on request, so that the tests and
# signoff's rebuilt check compare them with a fresh build.
rules: venv
	$(PYTHON) layout/gen_rules.py --out layout/rules.tsv

lef: $(LAYOUTS)
	cp $(CELLS:%=build/lef/%.lef) lef/

lib: characterise
	cp $(LIBERTY) lib/
	cp $(MODELS) verilog/

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract $(CONFIG) $*

# ===========================================================================
# Characterisation
# ===========================================================================
# Every corner runs in its own ngspice session, all corners in parallel.
characterise: $(LIBERTY) $(MODELS)

$(RESULTS) &: $(EXTRACTED) $(CHAR_CODE) $(VENV)/installed
	$(CHAR) ocftl.char $(CORNERS:%=--corner %) --out build/char

build/lib/ocftl__%.lib: build/char/%/results.json python/ocftl/liberty_file.py
	$(CHAR) ocftl.liberty_file $< --out $@

$(MODELS) &: $(LIBERTY) python/ocftl/verilog.py
	$(CHAR) ocftl.verilog $(LIBERTY) --out build/verilog

# ff, sf and fs go to build/corners, never to lib/; CI does not run them.
corners: $(EXTRACTED) venv
	$(CHAR) ocftl.char $(EXTRA_CORNERS:%=--corner %) --out build/corners
	for corner in $(EXTRA_CORNERS); do \
	    $(CHAR) ocftl.liberty_file build/corners/$$corner/results.json --out build/corners/ocftl__$$corner.lib || exit 1; \
	done

datasheets: venv
	$(CHAR) ocftl.datasheet --out doc/datasheets

# Every cell at tt and ss again, from scratch, with the transients, simulated
# time and CPU and wall time of each session; a benchmark, not a test
bench-char: $(EXTRACTED) venv
	rm -rf build/bench-char
	$(CHAR) ocftl.char $(CORNERS:%=--corner %) --out build/bench-char --table build/bench-char/time.md

# The characteriser of 8d21e67 (the method before the two-core budget) with
# a 2 ps step and finer setup searches, against today's; run once when the
# method changes, about an hour on 8 cores
REFERENCE := build/char-reference
char-accuracy: characterise
	rm -rf $(REFERENCE) && git worktree prune
	git worktree add --detach $(REFERENCE)/tree 8d21e67
	git -C $(REFERENCE)/tree apply $(CURDIR)/reports/characterisation_reference.patch
	cd $(REFERENCE)/tree && PYTHONPATH=python $(CURDIR)/$(PYTHON) -m ocftl.char $(CORNERS:%=--corner %) \
	    --netlists $(CURDIR)/build/extracted --out $(CURDIR)/$(REFERENCE)
	$(CHAR) ocftl.charcompare --reference $(REFERENCE) --new build/char $(CORNERS:%=--corner %) \
	    --run reports/characterisation_runs.txt --out reports/characterisation_accuracy.md

# Drawn widths of the committed LEF against the one-row nfet bound
bound: $(SCHEMATICS) venv
	$(PYTHON) python/ocftl/bound.py $(CELLS) --out reports/cell_area.md

# ===========================================================================
# Later views
# ===========================================================================
# Routed blocks of ORFS, each in its own run folder under build/block, from
# the committed LEF and typical Liberty and the GDS just drawn. Each flow
# runs on one thread, and make runs the flows side by side. The flow's make
# gets none of this make's flags, with which it finds no rule for its
# floorplan's SDC.
FLOW_HOME   ?= /opt/orfs/flow
BLOCKS      := rca16_ocftl rca16_hd ocftl_rows
BLOCK_FLOWS := $(BLOCKS:%=build/block/%/flow.done)
BLOCK_CODE  := block/gen_netlist.py block/common.mk block/eeftl.mk $(wildcard block/hooks/*.tcl)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
BLOCK_STA   := $(BLOCKS:%=build/block/%/sta.done) build/block/rca16_ocftl_short/sta.done
BLOCK_CHECKS := $(BLOCKS:%=build/block/%/check.txt)

blocks: venv
	$(MAKE) -j3 block-views

block-views: $(BLOCK_FLOWS) $(BLOCK_STA) $(BLOCK_CHECKS)

# rca16_ocftl against rca16_hd, with the rca16 bench of the last signoff run;
# run by hand after make check with RUN naming that run, and the report is
# committed
compare: venv
	$(CHAR) ocftl.blockcompare --blocks build/block --bench build/signoff/ocftl/spec/rca16 \
	    --lib $(KIT_LIB)tt_025C_1v80.lib --lib lib/ocftl__tt_025C_1v80.lib \
	    --run "$(RUN)" --out reports/rca16_compare.md

build/block/%/flow.done: block/%/config.mk block/%/constraint.sdc $(BLOCK_CODE) $(LAYOUTS) \
                         $(CELLS:%=lef/%.lef) lib/ocftl__tt_025C_1v80.lib $(VENV)/installed
	rm -rf build/block/$*
	$(PYTHON) block/gen_netlist.py $* --out build/block/$*/$*.v
	@start=$$(date +%s); \
	cd build/block/$* && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/$*/config.mk \
	    OCFTL=$(CURDIR) BLOCK_BUILD=$(CURDIR)/build/block/$* WORK_HOME=$(CURDIR)/build/block/$* \
	    NUM_CORES=1 > flow.log 2>&1 || { tail -30 flow.log; exit 1; }; \
	echo "block $*: ORFS flow $$(( $$(date +%s) - start )) s"
	touch $@

# The rca16_ocftl netlist with a two-stage window driver, timed before
# placement; its window is shorter than the least passing one
build/block/rca16_ocftl_short/rca16_ocftl.v: $(BLOCK_CODE) $(VENV)/installed
	$(PYTHON) block/gen_netlist.py rca16_ocftl --stages 2 --out $@

build/block/rca16_ocftl_short/sta.done: build/block/rca16_ocftl_short/rca16_ocftl.v block/sta.tcl \
                                        block/rca16_ocftl/constraint.sdc $(CORNERS:%=lib/ocftl__%.lib) \
                                        python/ocftl/blocksta.py
	for corner in $(CORNERS); do \
	    BLOCK_VERILOG=$< BLOCK_TOP=rca16_ocftl BLOCK_SDC=block/rca16_ocftl/constraint.sdc BLOCK_SPEF= \
	    BLOCK_LIBS="$(KIT_LIB)$$corner.lib lib/ocftl__$$corner.lib" BLOCK_LAUNCH=fall \
	        sta -no_init -no_splash -exit block/sta.tcl > $(@D)/sta_$$corner.txt 2>&1 || exit 1; \
	    $(CHAR) ocftl.blocksta $(@D)/sta_$$corner.txt --out $(@D)/sta_$$corner.json || exit 1; \
	done
	touch $@

# OpenSTA of each routed block with its parasitics, at tt and ss
FINAL = build/block/$(1)/results/sky130hd/$(1)/base/6_final
build/block/%/sta.done: build/block/%/flow.done block/%/constraint.sdc block/sta.tcl python/ocftl/blocksta.py
	for corner in $(CORNERS); do \
	    BLOCK_VERILOG=$(call FINAL,$*).v BLOCK_TOP=$* BLOCK_SDC=block/$*/constraint.sdc \
	    BLOCK_SPEF=$(call FINAL,$*).spef BLOCK_LIBS="$(KIT_LIB)$$corner.lib lib/ocftl__$$corner.lib" \
	    BLOCK_LAUNCH=$(if $(filter rca16_hd,$*),rise,fall) \
	        sta -no_init -no_splash -exit block/sta.tcl > $(@D)/sta_$$corner.txt 2>&1 || exit 1; \
	    $(CHAR) ocftl.blocksta $(@D)/sta_$$corner.txt --out $(@D)/sta_$$corner.json || exit 1; \
	done
	touch $@

# The chain20_routed bench from the wiring of the routed ocftl_rows; a test
# keeps the committed deck equal to this
chain-bench: blocks
	$(CHAR) ocftl.chainwiring --spef $(call FINAL,ocftl_rows).spef --out benches/chain20_routed.sp

# the routed netlist against the block's own
build/block/%/check.txt: build/block/%/flow.done python/ocftl/blockcheck.py $(VENV)/installed
	$(CHAR) ocftl.blockcheck --own build/block/$*/$*.v --final $(call FINAL,$*).v --out $@

# ===========================================================================
# Checks
# ===========================================================================
# One test file to a worker, so that a file's module fixtures run once
test: library blocks venv
	$(PYTHON) -m pytest -q -n auto --dist loadfile tests

# hvtp.4 is not in signoff's DRC deck, so the project's one-rule check runs
# on every cell alone and beside the kit's inv_1 on every side and flip.
hvtp4: layouts blocks venv
	$(PYTHON) python/ocftl/hvtp4.py --out build/hvtp4 $(LAYOUTS)
	$(PYTHON) python/ocftl/hvtp4.py --out build/hvtp4-blocks --alone $(call FINAL,ocftl_rows).gds

pending:
	@echo "signoff/pending (open items):"
	@grep -v -E '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

signoff: library blocks venv
	signoff run $(CONFIG)

check: test pending hvtp4 signoff

clean:
	rm -rf build
