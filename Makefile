CONFIG := signoff/purediff_ota.toml
CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(sort $(wildcard signoff/*.toml))) $(CONFIG)
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# One KLayout script a drawn cell, layout/CELL.py, writing build/gds/CELL.gds. The kit's
# set-up and the drawing primitives that they share are in layout/drawing.py.
LAYOUT_CELLS := $(filter-out drawing,$(patsubst layout/%.py,%,$(wildcard layout/*.py)))

.PHONY: all sim test unit layout model plots crossings signoff pending clean

all: test

# MAIN JOB AT TYPICAL
sim:
	signoff sim $(CONFIG) pga --corner tt
	@cat build/signoff/purediff_ota.sim.pga/spec/table.md

# LAYOUT
# GDS is always built from the scripts, never committed.
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# VERILOG-A MODEL
# Compiled for ngspice's OSDI, never committed. The model bench compiles its own copy.
model: build/model/purediff_ota.osdi

build/model/purediff_ota.osdi: model/purediff_ota.va
	@mkdir -p build/model
	openvaf $< -o $@

# LAYOUT PLOTS
# Committed beside the script that makes them, from the GDS that the layout scripts build.
PLOTTED_CELLS := ota_core cmfb_amp

plots: $(PLOTTED_CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds scripts/layout_plot.py
	$(PYTHON) scripts/layout_plot.py $< $@ --cell $*

# CROSSINGS, OUTSIDE CI
# The document is written whatever the verdict, so that misses are recorded too.
crossings: layout
	@mkdir -p build
	git describe --always --dirty > build/crossings.commit
	@status=0; signoff run crossings/purediff_ota_crossings.toml -j 2 --out build/crossings || status=$$?; \
	$(PYTHON) scripts/crossings_doc.py crossings/purediff_ota_crossings.toml build/crossings build/crossings.commit \
		> build/crossings.rst || exit 1; \
	mv build/crossings.rst doc/crossings.rst; exit $$status

# OWN TESTS, THEN SIGN-OFF
# The open items are printed whatever the verdict, and the verdict's status is kept.
# Every configuration in signoff/ is run: the drawn cells' own ones first, the macro last.
test: unit layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	tclsh tests/trim.test
	tclsh tests/model_fit.test
	$(PYTHON) -m unittest tests/test_layout_rules.py

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -E '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build spec
