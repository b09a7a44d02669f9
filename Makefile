# ---------------------------------------------------------------------------
# Makefile  views, checks and sign-off of the OCFTL library
# ---------------------------------------------------------------------------
CELLS   := ocftl_inv_1 ocftl_clkinv_2
PYTHON  ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG  := signoff/ocftl.toml

SCHEMATICS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS    := $(CELLS:%=build/gds/%.gds)
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)

.PHONY: library schematics layouts extract lef rules corners blocks datasheets \
        test signoff check pending clean
.DELETE_ON_ERROR:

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
rules:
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
test: library
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (open items):"
	@grep -v -E '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

signoff: library
	signoff run $(CONFIG)

check: test pending signoff

clean:
	rm -rf build
