CONFIG := signoff/purediff_ota.toml
CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(sort $(wildcard signoff/*.toml))) $(CONFIG)
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# One KLayout script a drawn cell, layout/CELL.py, writing build/gds/CELL.gds. The kit's
# set-up and the drawing primitives that they share are in layout/drawing.py.
LAYOUT_CELLS := $(filter-out drawing,$(patsubst layout/%.py,%,$(wildcard layout/*.py)))

.PHONY: all sim test unit layout plots crossings datasheet curves signoff pending clean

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

# DATASHEET
# Filled from one sign-off run, for example
#   make datasheet VALUES=build/signoff/purediff_ota/spec/values.csv COMMIT=$(git rev-parse --short HEAD)
# The run's netlists/ folder, beside its spec/, must still be there.
datasheet:
	@if [ -z "$(VALUES)" ] || [ -z "$(COMMIT)" ]; then \
		echo "usage: make datasheet VALUES=path/to/values.csv COMMIT=commit-of-that-run"; exit 1; fi
	$(PYTHON) scripts/datasheet.py --template doc/datasheet.in.md --values $(VALUES) \
		--commit "$(COMMIT)" --command "make datasheet" --output doc/datasheet.md

# DATASHEET CURVES, OUTSIDE CI
# The EDA Python has no matplotlib, so the plots run in a venv of their own under build/.
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON):
	$(PYTHON) -m venv --system-site-packages build/venv
	$(PLOT_PYTHON) -m pip install --quiet matplotlib

curves: layout $(PLOT_PYTHON)
	@mkdir -p build
	git describe --always --dirty > build/curves.commit
	signoff run datasheet/purediff_ota_curves.toml -j 2 --out build/curves
	tclsh scripts/reference_runs.tcl alpha > build/curves.trim_codes.txt
	$(PLOT_PYTHON) scripts/datasheet_plots.py build/curves build/curves.trim_codes.txt doc \
		--commit $$(cat build/curves.commit)

# OWN TESTS, THEN SIGN-OFF
# The open items are printed whatever the verdict, and the verdict's status is kept.
# Every configuration in signoff/ is run: the drawn cells' own ones first, the macro last.
test: unit layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	tclsh tests/trim.test
	$(PYTHON) -m unittest tests/test_layout_rules.py tests/test_datasheet.py

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -E '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build spec
