CONFIG := signoff/purediff_ota.toml
CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(sort $(wildcard signoff/*.toml))) $(CONFIG)
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# One KLayout script a drawn cell, layout/CELL.py, writing build/gds/CELL.gds. The kit's
# set-up and the drawing primitives that they share are in layout/drawing.py. The top,
# layout/purediff_ota.py, places the leaves' GDS, and draws the chopped variant's top too.
LEAF_CELLS := $(filter-out drawing purediff_ota,$(patsubst layout/%.py,%,$(wildcard layout/*.py)))
BASE_LEAVES := bias_ref ref_amp trim_ladder bias_gen ota_core cmfb_amp
CHOP_LEAVES := bias_ref ref_amp trim_ladder bias_gen ota_core_chop cmfb_amp chop_clock
TOPS := purediff_ota purediff_ota_chop
MAGIC_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech

.PHONY: all sim test unit layout model plots crossings records chop_records datasheet curves signoff pending clean

all: test

# MAIN JOB AT TYPICAL
sim: layout
	signoff sim $(CONFIG) pga --corner tt
	@cat build/signoff/purediff_ota.sim.pga/spec/table.md

# LAYOUT
# GDS is always built from the scripts, never committed.
layout: $(LEAF_CELLS:%=build/gds/%.gds) $(TOPS:%=build/gds/%.gds) $(TOPS:%=build/lef/%.lef) \
	$(TOPS:%=build/lvs/%.spice)

build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

build/gds/ota_core_chop.gds: layout/ota_core.py

build/gds/purediff_ota.gds: $(BASE_LEAVES:%=build/gds/%.gds)

build/gds/purediff_ota_chop.gds: layout/purediff_ota.py layout/drawing.py $(CHOP_LEAVES:%=build/gds/%.gds)
	$(PYTHON) layout/purediff_ota.py $@ --chopped

# LEF ABSTRACT
# Magic exits 0 even when it has read nothing, so its log is searched for the messages of a
# failed read or a missing supply port.
build/lef/%.lef: build/gds/%.gds layout/abstract.tcl
	@mkdir -p build/lef
	rm -f $@
	cd build/lef && CELL=$* magic -dnull -noconsole -T $(MAGIC_TECH) ../../layout/abstract.tcl > $*.magic.log 2>&1
	@if grep -E "No port found|[Cc]ould not|[Ee]rror" build/lef/$*.magic.log; then rm -f $@; exit 1; fi
	@grep -q "^MACRO $*$$" $@

# LVS NETLIST OF THE TOP
# The top's schematic without its wire loads, followed by the leaves' schematics. The wire
# loads are the capacitances of the top's own extraction, kept for the simulations that run
# the leaves one by one, and no drawn device.
build/lvs/purediff_ota.spice: cells/purediff_ota.spice $(BASE_LEAVES:%=cells/%.spice)
	@mkdir -p build/lvs
	grep -v cparasitic $< > $@
	cat $(BASE_LEAVES:%=cells/%.spice) >> $@

build/lvs/purediff_ota_chop.spice: cells/purediff_ota_chop.spice $(CHOP_LEAVES:%=cells/%.spice)
	@mkdir -p build/lvs
	grep -v cparasitic $< > $@
	cat $(CHOP_LEAVES:%=cells/%.spice) >> $@

# VERILOG-A MODEL
# Compiled for ngspice's OSDI, never committed. The model bench compiles its own copy.
model: build/model/purediff_ota.osdi

build/model/purediff_ota.osdi: model/purediff_ota.va
	@mkdir -p build/model
	openvaf $< -o $@

# LAYOUT PLOTS
# Committed beside the script that makes them, from the GDS that the layout scripts build.
PLOTTED_CELLS := ota_core cmfb_amp purediff_ota purediff_ota_chop

plots: $(PLOTTED_CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds scripts/layout_plot.py
	$(PYTHON) scripts/layout_plot.py $< $@ --cell $*

# CROSSINGS, OUTSIDE CI
# The document is written whatever the verdict, so that misses are recorded too.
crossings: layout
	@mkdir -p build
	git describe --always --dirty > build/crossings.commit
	@status=0; signoff run crossings/purediff_ota_crossings.toml -j 2 --out build/crossings || status=$$?; \
	signoff run crossings/purediff_ota_chop_crossings.toml -j 2 --out build/crossings_chop || status=$$?; \
	$(PYTHON) scripts/fill_doc.py doc/crossings.in.rst doc/crossings.rst --command "make crossings" \
		--config crossings/purediff_ota_crossings.toml --values build/crossings/spec/values.csv \
		--config chop=crossings/purediff_ota_chop_crossings.toml \
		--values chop=build/crossings_chop/spec/values.csv \
		--commit "$$(cat build/crossings.commit)" || exit 1; exit $$status

# PLOTTING PYTHON, OUTSIDE CI
# The EDA Python has no matplotlib, so the records' and the datasheet's plots run in a venv
# of their own under build/, which sees the EDA Python's numpy. scripts/records.py imports
# matplotlib only in the commands that draw.
PLOT_PYTHON := build/plot_venv/bin/python

$(PLOT_PYTHON):
	$(PYTHON) -m venv --system-site-packages build/plot_venv
	$(PLOT_PYTHON) -m pip install --quiet matplotlib

# RECORDS, OUTSIDE CI
# Every step runs whatever the others did and leaves its command, log and exit status in
# build/records, and doc/records.rst is written from them, so that failures are recorded too.
# The *_figures steps read the records' tables and figures out of the runs' own files.
# The model's and the records' sim folders are emptied first, so that no record takes an
# earlier card or spectrum.
RECORDS_CONFIG := records/purediff_ota_records.toml
RECORDS_COMMIT := $(shell git describe --always --dirty)
MODEL_CARD := build/signoff/purediff_ota.sim.model/spec/model/tt/purediff_ota_model.inc
MODEL_OSDI := build/model/purediff_ota.osdi
NOISE_SPECTRUM := build/signoff/purediff_ota_records.sim.noise_spectrum/spec/noise_spectrum/tt/noise_spectrum.txt
LINEARITY_TRANSFER := build/signoff/purediff_ota_records.sim.linearity/spec/linearity/tt/transfer.txt

record = echo '$(2)' > build/records/$(1).command; echo '$(2)'; status=0; \
	$(2) > build/records/$(1).log 2>&1 || status=$$?; echo $$status > build/records/$(1).status; \
	echo "exit $$status"

records: layout $(PLOT_PYTHON)
	rm -rf build/records build/signoff/purediff_ota.sim.model build/signoff/purediff_ota_records.sim.*
	@mkdir -p build/records
	@echo $(RECORDS_COMMIT) > build/records/commit
	@$(call record,trim,signoff run $(RECORDS_CONFIG) --only spec -j 3 --out build/records/trim)
	@$(call record,refusal,signoff run records/purediff_ota_refusal.toml --only spec -j 3 --out build/records/refusal)
	@$(call record,trim_figures,$(PYTHON) scripts/records.py trim build/records/trim $(RECORDS_CONFIG) build/records/trim_figures)
	@$(call record,refusal_figures,$(PYTHON) scripts/records.py trim build/records/refusal records/purediff_ota_refusal.toml build/records/refusal_figures)
	@$(call record,model_build,$(MAKE) --no-print-directory model)
	@$(call record,model_fit,signoff sim $(CONFIG) model --corner tt -j 3)
	@$(call record,linearity,$(PYTHON) scripts/model_runs.py linearity $(MODEL_CARD) $(MODEL_OSDI) build/records/linearity)
	@$(call record,linearity_transistors,signoff sim $(RECORDS_CONFIG) linearity --corner tt -j 3)
	@$(call record,noise_transistors,signoff sim $(RECORDS_CONFIG) noise_spectrum --corner tt -j 3)
	@$(call record,noise_model,$(PYTHON) scripts/model_runs.py noise $(MODEL_CARD) $(MODEL_OSDI) build/records/noise_model)
	@$(call record,model_figures,$(PYTHON) scripts/records.py model $(MODEL_CARD) build/records/model_figures --transfer Model=build/records/linearity/transfer.txt Transistors=$(LINEARITY_TRANSFER) --noise Transistors=$(NOISE_SPECTRUM) Model=build/records/noise_model/noise_spectrum.txt)
	@$(call record,plot,$(PLOT_PYTHON) scripts/records.py noise_plot $(NOISE_SPECTRUM) build/records/noise_model/noise_spectrum.txt doc/noise_spectrum.png --run "make records on commit $(RECORDS_COMMIT)")
	$(chop_steps)
	$(fill_records)

# The chopped variant's steps alone, beside the base macro's steps of an earlier make records
chop_records: layout $(PLOT_PYTHON)
	@test -f build/records/commit || { echo "no earlier make records in build/records"; exit 1; }
	$(chop_steps)
	$(fill_records)

# CHOPPED VARIANT'S RECORDS
# The streamed noise is sized from .noise at tt, written with a fixed seed and streamed
# chopped and held straight with the same noise, two transients side by side. The tones sit
# on bins of the 256 pair averages, 3.9 to 70 kHz. chop_noise is the variant's own bench.
comma := ,
CHOP_RECORD_CONFIG := records/purediff_ota_chop_records.toml
CHOP_RECORD_SIM := build/signoff/purediff_ota_chop_records.sim
CHOP_RECORD_SIZING := $(CHOP_RECORD_SIM).noise_sizing/spec/noise_sizing/tt
CHOP_RECORD_STREAM := $(CHOP_RECORD_SIM).stream/spec/stream
CHOP_RECORD_TONES := $(CHOP_RECORD_SIM).tones/spec/tones/tt
CHOP_RECORD_ESTIMATE := build/records/chop_estimate/spec/chop_noise/tt
CHOP_NOISE_SEED := 1
CHOP_STREAM_PAIRS := 2048
CHOP_TONE_PAIRS := 256
CHOP_TONE_BINS := 1 4 8 11 12 14 18

define chop_steps
rm -rf build/records/chop_* $(CHOP_RECORD_SIM).*
@mkdir -p build/records
@echo $(RECORDS_COMMIT) > build/records/chop_commit
@$(call record,chop_estimate,signoff sim signoff/purediff_ota_chop.toml chop_noise --corner tt --out build/records/chop_estimate)
@$(call record,chop_sizing,signoff sim $(CHOP_RECORD_CONFIG) noise_sizing --corner tt)
@$(call record,chop_sources,$(PYTHON) scripts/records.py chop_sources build/records/chop_stream/noise_sources.inc build/records/chop_stream/sizing.txt --sizing $(CHOP_RECORD_SIZING) --seed $(CHOP_NOISE_SEED) --samples $(CHOP_STREAM_PAIRS))
@$(call record,chop_stream,signoff sim $(CHOP_RECORD_CONFIG) stream --corner tt --at chopping=0$(comma)1 -j 2)
@$(call record,chop_levels,$(PYTHON) scripts/records.py chop_levels build/records/chop_tones/tone_levels.inc --pairs $(CHOP_TONE_PAIRS) --bins $(CHOP_TONE_BINS) --amplitude 0.04)
@$(call record,chop_tones,signoff sim $(CHOP_RECORD_CONFIG) tones --corner tt)
@$(call record,chop_spectrum,$(PYTHON) scripts/records.py chop_spectrum $(CHOP_RECORD_STREAM)/tt_chopping_1.0/stream_samples.txt $(CHOP_RECORD_STREAM)/tt_chopping_0.0/stream_samples.txt --sizing $(CHOP_RECORD_SIZING)/sizing_spectra.txt --estimate $(CHOP_RECORD_ESTIMATE)/command.log --figures build/records/chop_spectrum/figures.txt --spectra build/records/chop_spectrum/spectra.txt)
@$(call record,chop_gain,$(PYTHON) scripts/records.py chop_gain $(CHOP_RECORD_TONES)/tone_samples.txt --bins $(CHOP_TONE_BINS) --table build/records/chop_gain/gain.csv --figures build/records/chop_gain/figures.txt)
@$(call record,chop_plot,$(PLOT_PYTHON) scripts/records.py chop_plots build/records/chop_spectrum build/records/chop_gain $(CHOP_RECORD_SIZING)/sizing_spectra.txt doc/chop_stream_noise.png doc/chop_pair_gain.png --run "make $@ on commit $(RECORDS_COMMIT)")
endef

define fill_records
$(PYTHON) scripts/fill_doc.py doc/records.in.rst doc/records.rst --command "make $@" --steps build/records \
	--commit $$(cat build/records/commit) --commit chop=$$(cat build/records/chop_commit) --config trim=$(RECORDS_CONFIG)
endef

# DATASHEET
# Filled from one sign-off run, for example
#   make datasheet VALUES=build/signoff/purediff_ota/spec/values.csv \
#       CHOP_VALUES=build/signoff/purediff_ota_chop/spec/values.csv COMMIT=$(git rev-parse --short HEAD)
# The runs' netlists/ folders, beside their spec/, must still be there.
CHOP_CONFIG := signoff/purediff_ota_chop.toml

datasheet:
	@if [ -z "$(VALUES)" ] || [ -z "$(CHOP_VALUES)" ] || [ -z "$(COMMIT)" ]; then \
		echo "usage: make datasheet VALUES=path/to/values.csv CHOP_VALUES=path/to/values.csv COMMIT=commit-of-that-run"; \
		exit 1; fi
	$(PYTHON) scripts/fill_doc.py doc/datasheet.in.md doc/datasheet.md --command "make datasheet" \
		--values $(VALUES) --config $(CONFIG) --values chop=$(CHOP_VALUES) --config chop=$(CHOP_CONFIG) \
		--pending signoff/pending --commit "$(COMMIT)"

# DATASHEET CURVES, OUTSIDE CI
curves: layout $(PLOT_PYTHON)
	@mkdir -p build
	git describe --always --dirty > build/curves.commit
	signoff run datasheet/purediff_ota_curves.toml -j 2 --out build/curves
	tclsh scripts/reference_runs.tcl alpha > build/curves.trim_codes.txt
	$(PLOT_PYTHON) scripts/records.py curves build/curves build/curves.trim_codes.txt doc \
		--commit $$(cat build/curves.commit)

# OWN TESTS, THEN SIGN-OFF
# The open items are printed whatever the verdict, and the verdict's status is kept.
# Every configuration in signoff/ is run: the drawn cells' own ones first, the macro last.
test: unit layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	tclsh tests/trim.test
	tclsh tests/model_fit.test
	$(PYTHON) -m unittest tests/test_layout_rules.py tests/test_lef_access.py tests/test_fill_doc.py tests/test_records.py

signoff: layout
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -E '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build spec
