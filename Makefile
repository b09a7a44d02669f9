# ---------------------------------------------------------------------------
# Makefile  views, checks and sign-off of the OCFTL library
# ---------------------------------------------------------------------------
CELLS   := ocftl_inv_1 ocftl_carryb_1 ocftl_sumb_1 ocftl_fa_1 ocftl_clkinv_2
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

.PHONY: library venv schematics layouts extract characterise lef lib rules corners blocks \
        datasheets bound bench-char char-accuracy test hvtp4 signoff check pending clean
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
library: schematics layouts extract characterise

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
blocks:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

# ===========================================================================
# Checks
# ===========================================================================
# One test file to a worker, so that a file's module fixtures run once
test: library venv
	$(PYTHON) -m pytest -q -n auto --dist loadfile tests

# hvtp.4 is not in signoff's DRC deck, so the project's one-rule check runs
# on every cell alone and beside the kit's inv_1 on every side and flip.
hvtp4: layouts venv
	$(PYTHON) python/ocftl/hvtp4.py --out build/hvtp4 $(LAYOUTS)

pending:
	@echo "signoff/pending (open items):"
	@grep -v -E '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

signoff: library venv
	signoff run $(CONFIG)

check: test pending hvtp4 signoff

clean:
	rm -rf build
