# ---------------------------------------------------------------------------
# Makefile  views, checks and sign-off of the OCFTL library
# ---------------------------------------------------------------------------
CELLS   := ocftl_inv_1 ocftl_clkinv_2
VENV    := .venv
PYTHON  := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG  := signoff/ocftl.toml

SCHEMATICS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS    := $(CELLS:%=build/gds/%.gds)
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)

.PHONY: library venv schematics layouts extract lef rules corners blocks datasheets \
        test hvtp4 signoff check pending clean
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
library: schematics layouts extract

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

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract $(CONFIG) $*

# ===========================================================================
# Later views
# ===========================================================================
corners blocks datasheets:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

# ===========================================================================
# Checks
# ===========================================================================
test: library venv
	$(PYTHON) -m pytest -q tests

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
