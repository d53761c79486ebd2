# MUTAD flow. `make` builds and signs off the libraries, `make test` runs the tests.

PYTHON ?= python3

# One BLAS thread per job, as every ngspice run has one thread. A threaded BLAS on small matrix
# products made the sampler check of five device classes take 13 CPU minutes on 8 cores against 10 s
# on one thread. OMP_NUM_THREADS stays unset, because nproc reads it and CI sizes make -j by nproc.
export OPENBLAS_NUM_THREADS := 1
VENV := build/venv
PY := $(VENV)/bin/python
MUTAD := $(PY) -m mutad.cli
SIGNOFF ?= signoff

# Build root: build for the whole library, build/ci for the samples that CI signs off
OUT ?= build
CONFIG ?= mutad
LIMITS := signoff/$(CONFIG).limits.toml

# Corners and cells come from the configuration's locked limits, so each list exists once. The kit
# ships tables at some corners, which keep its slew axis; the others scale it by a fan-out run.
kit_list = $(shell $(PYTHON) -m mutad.kit $(1) $(if $(2),$(2),$(LIMITS)) || echo READ_FAILED)
CORNERS := $(call kit_list,corners)
CELLS := $(call kit_list,cells)
KIT_CORNERS := $(call kit_list,kit-tables)
SCALED_CORNERS := $(call kit_list,scaled)

# The supply sweep of the whole specification, which the device runs and the sweep fits cover
SPEC_LIMITS := signoff/mutad.limits.toml
SWEEP_CORNERS := $(call kit_list,corners,$(SPEC_LIMITS))
ifneq ($(filter READ_FAILED,$(CORNERS) $(CELLS) $(KIT_CORNERS) $(SCALED_CORNERS) $(SWEEP_CORNERS)),)
$(error cannot read the corners and cells of $(LIMITS) or $(SPEC_LIMITS))
endif
ifeq ($(strip $(CORNERS)),)
$(error no corners in $(LIMITS))
endif
ifeq ($(strip $(CELLS)),)
$(error no cells in $(LIMITS))
endif

NOMINAL := typ_1p20V_25C
# Modules that only read finished runs, so that editing a report does not characterise again. The
# lookups past the last slew index run points of their own after characterisation, which they
# never change.
REPORT_SOURCES := $(addprefix mutad/,currents.py stagefit.py sweepfits.py histograms.py summary.py report.py)
BEYOND_SOURCES := mutad/extrapolation.py
# The variation stage reads finished characterisation runs and never changes them. Its report
# modules only read the stage's records, so editing them runs no deck again.
VARIATION_REPORT_SOURCES := $(addprefix mutad/variation/,report.py handcheck.py paramsreport.py)
# The WID Monte Carlo, the samplers and their check never touch the shifted transients
SAMPLING_SOURCES := $(addprefix mutad/variation/,params.py mismatch.py samplers.py samplercheck.py distributions.py) \
	mutad/decks/mismatch.sp.j2
# The response models only read the sensitivity records and the shift vectors and run shifted points
# of their own, so editing them runs no sensitivity again
RESPONSE_SOURCES := $(addprefix mutad/variation/,response.py responsereport.py)
# The worst of N reads the response records and runs no deck
WORST_SOURCES := $(addprefix mutad/variation/,worst.py worstreport.py)
VARIATION_SOURCES := $(filter-out $(VARIATION_REPORT_SOURCES) $(SAMPLING_SOURCES) $(RESPONSE_SOURCES) $(WORST_SOURCES),\
	$(wildcard mutad/variation/*.py)) \
	$(addprefix mutad/decks/,delvto.sp.j2 shift.sp.j2 chain.sp.j2 heavy.sp.j2)
SOURCES := $(filter-out $(REPORT_SOURCES) $(BEYOND_SOURCES) $(VARIATION_SOURCES) $(SAMPLING_SOURCES),\
	$(wildcard mutad/*.py mutad/decks/*.j2 mutad/templates/*.j2)) $(LIMITS)

.PHONY: all library samples update-samples mapping thresholds sweep-fits signoff report test pending setup refine \
	report-only bench ci ci-library ci-sampling clean variation sampling response worst
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

all: signoff report

setup: $(VENV)/done

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

# Driver waveforms of each corner, the input edge of every simulated table point: the output edges
# of inv_1 loaded to each base slew, made for each build like the fan-out record. A corner belongs to
# one configuration of a build, so the record is kept per corner and does not follow the limits file.
WAVEFORMS := $(OUT)/waveforms
drive = $(WAVEFORMS)/$(1).json

$(WAVEFORMS)/%.json: $(VENV)/done $(filter-out $(LIMITS),$(SOURCES)) config/grids/%.toml
	$(MUTAD) waveforms --corner $* --limits $(LIMITS) --run-dir $(WAVEFORMS)/run/$* --out $@

# Run folders are $(OUT)/run/CORNER/CELL. One ngspice process per cell and corner for the grid,
# one more for its unseen points
$(OUT)/run/%/result.json: $(VENV)/done $(SOURCES) config/grids/$$(*D).toml $$(call drive,$$(*D))
	$(MUTAD) characterise --corner $(*D) --limits $(LIMITS) --cell $(*F) --run-dir $(@D) --drive $(call drive,$(*D))

# Points that earlier draws of unseen points left beyond the bound stay in the unseen runs of their cell
HELD := tests/cases/held_points.toml

$(OUT)/run/%/unseen.json: $(OUT)/run/%/result.json $(HELD)
	$(MUTAD) unseen --corner $(*D) --limits $(LIMITS) --cell $(*F) --run-dir $(@D) --drive $(call drive,$(*D)) \
		--held $(HELD)

# Writes CELL.lib, or CELL.miss for a cell left out by the unseen-point gate
$(OUT)/lib/%.status: $(OUT)/run/%/unseen.json
	$(MUTAD) liberty --corner $(*D) --limits $(LIMITS) --cell $(*F) --run-dir $(OUT)/run/$* --out $(OUT)/lib/$*.lib
	touch $@

config/grids/%.toml:
	@echo "config/grids/$*.toml is missing: run make refine CORNER=$*" >&2
	@exit 1

# inv_1 fan-out of four, one run per scaled corner against a nominal run; fails unless it gives the
# grid file's slew scale. Each configuration keeps its own records, because the CI configurations
# build at once.
FANOUT := $(OUT)/fanout/$(CONFIG)

$(FANOUT)/$(NOMINAL).json: $(VENV)/done $(SOURCES)
	$(MUTAD) fanout --corner $(NOMINAL) --limits $(LIMITS) --run-dir $(FANOUT)/$(NOMINAL) --out $@

$(FANOUT)/%.json: $(VENV)/done $(SOURCES) config/grids/%.toml $(FANOUT)/$(NOMINAL).json
	$(MUTAD) fanout --corner $* --limits $(LIMITS) --check --run-dir $(FANOUT)/$* --nominal $(FANOUT)/$(NOMINAL).json \
		--out $@

$(OUT)/lib/%/header.lib: $(VENV)/done $(SOURCES) config/grids/%.toml $(WAVEFORMS)/%.json
	$(MUTAD) header --corner $* --limits $(LIMITS) --drive $(WAVEFORMS)/$*.json --out $@

$(OUT)/lib/%.lib: $(OUT)/lib/%/header.lib $$(foreach cell,$$(CELLS),$(OUT)/lib/$$*/$$(cell).status) \
		$$(if $$(filter $$*,$$(SCALED_CORNERS)),$(FANOUT)/$$*.json)
	cat $< $(foreach cell,$(CELLS),$$(test -f $(OUT)/lib/$*/$(cell).lib && echo $(OUT)/lib/$*/$(cell).lib)) > $@
	echo "}" >> $@

LIBRARIES := $(foreach corner,$(CORNERS),$(OUT)/lib/$(corner).lib)

library: $(LIBRARIES) samples

# Whole one-cell libraries that signoff holds to the committed copies in samples/, as CELL.CORNER
SAMPLES := sg13g2_nor3_1.$(NOMINAL) sg13g2_o21ai_1.$(NOMINAL) sg13g2_nor3_1.typ_0p60V_25C sg13g2_nor3_1.typ_0p30V_25C \
	sg13g2_nor3_1.slow_1p08V_125C
sample_corner = $(subst .,,$(suffix $(1)))
sample_cell = $(basename $(1))
BUILT_SAMPLES := $(foreach sample,$(SAMPLES),$(if $(filter $(call sample_corner,$(sample)),$(CORNERS)),\
	$(if $(filter $(call sample_cell,$(sample)),$(CELLS)),$(sample))))

samples: $(foreach sample,$(BUILT_SAMPLES),$(OUT)/samples/$(sample).lib)

$(OUT)/samples/%.lib: $(OUT)/lib/$$(call sample_corner,$$*)/header.lib \
		$(OUT)/lib/$$(call sample_corner,$$*)/$$(call sample_cell,$$*).status
	mkdir -p $(@D)
	test -f $(basename $(lastword $^)).lib || { echo "sample cell $(call sample_cell,$*) was left out" >&2; exit 1; }
	cat $< $(basename $(lastword $^)).lib > $@
	echo "}" >> $@

update-samples: samples
	cp $(foreach sample,$(BUILT_SAMPLES),$(OUT)/samples/$(sample).lib) samples/

# Generator, run when models, cells or corners change, one corner at a time (CORNER=...). Its grid
# file is committed and CI does not refine. Each input pin of a cell is refined in its own job.
# Every other corner's pins share one fan-out-of-four record, made here against a nominal run of its
# own, which scales their first estimates and, at a sweep corner, the slew axis.
CORNER ?= $(NOMINAL)
REFINE ?= build/refine/$(CORNER)
# REFINE_LEVELS=0 runs the base points and cell centres alone, which renews the estimates that place
# a corner's slew axis before a whole refinement starts from them
REFINE_LEVELS ?=
PINS = $(shell $(MUTAD) pins $(CELLS))
REFINE_FANOUT := $(if $(filter $(NOMINAL),$(CORNER)),,$(REFINE)/fanout.json)

refine: $(VENV)/done
	$(MAKE) $(addprefix $(REFINE)/,$(addsuffix .json,$(PINS)))
	$(MUTAD) refine-merge --corner $(CORNER) --limits $(LIMITS) --report reports/refine_$(CORNER).md \
		$(addprefix $(REFINE)/,$(addsuffix .json,$(PINS)))

$(REFINE)/fanout_nominal.json: $(VENV)/done $(SOURCES)
	$(MUTAD) fanout --corner $(NOMINAL) --limits $(LIMITS) --run-dir $(REFINE)/fanout_nominal --out $@

$(REFINE)/fanout.json: $(REFINE)/fanout_nominal.json
	$(MUTAD) fanout --corner $(CORNER) --limits $(LIMITS) --run-dir $(REFINE)/fanout --nominal $< --out $@

# The driver waveforms on the axes that this refinement stands on
$(REFINE)/waveforms.json: $(VENV)/done $(SOURCES) $(REFINE_FANOUT)
	$(MUTAD) waveforms --corner $(CORNER) --limits $(LIMITS) --run-dir $(REFINE)/waveforms \
		$(if $(REFINE_FANOUT),--fanout $(REFINE_FANOUT),--refine) --out $@

$(REFINE)/%.json: $(VENV)/done $(SOURCES) $(REFINE_FANOUT) $(REFINE)/waveforms.json
	$(MUTAD) refine --corner $(CORNER) --limits $(LIMITS) --cell $(*D) --pin $(*F) --run-dir $(REFINE)/$* \
		$(if $(REFINE_FANOUT),--fanout $(REFINE_FANOUT)) $(if $(REFINE_LEVELS),--levels $(REFINE_LEVELS)) \
		--drive $(REFINE)/waveforms.json --out $@

# Id-Vg thresholds at every temperature of the specification's corners; fails unless the lowest
# supply lies below them
DEVICES := $(OUT)/devices

thresholds: $(DEVICES)/thresholds.json

$(DEVICES)/thresholds.json: $(VENV)/done $(SOURCES) $(SPEC_LIMITS)
	$(MUTAD) thresholds --limits $(SPEC_LIMITS) --run-dir $(DEVICES) --records $@ \
		--out $(OUT)/reports/thresholds.md

# Its own run folder, because make -j runs it beside the thresholds
$(DEVICES)/currents.json: $(VENV)/done $(SOURCES) $(SPEC_LIMITS)
	$(MUTAD) currents --limits $(SPEC_LIMITS) --run-dir $(DEVICES)/on --out $@

# Thresholds, current and stage-delay fits of the configuration's cells at every supply of the sweep,
# for a configuration that builds a sweep corner. Each configuration has its own report, because
# their cells differ.
FITS := $(if $(filter-out $(NOMINAL),$(filter $(SWEEP_CORNERS),$(CORNERS))),thresholds sweep-fits)
FIT_RESULTS := $(foreach corner,$(SWEEP_CORNERS),$(foreach cell,$(CELLS),$(OUT)/run/$(corner)/$(cell)/result.json))
FIT_REPORT := $(OUT)/reports/sweep_fits.$(CONFIG).md

sweep-fits: $(FIT_REPORT)

$(FIT_REPORT): $(DEVICES)/thresholds.json $(DEVICES)/currents.json $(FIT_RESULTS) $(REPORT_SOURCES)
	$(MUTAD) sweep-fits --limits $(SPEC_LIMITS) --cells $(CELLS) --run-root $(OUT)/run \
		--thresholds $(DEVICES)/thresholds.json --currents $(DEVICES)/currents.json --plots $(OUT)/plots \
		--command "make OUT=$(OUT) CONFIG=$(CONFIG) sweep-fits" --out $@

# Threshold variation at the specification's seven supplies: the delvto check, then per cell and
# supply the chain points and the sensitivities at them and at a 3 by 3 subset of the base axes,
# the chains against their chain points, and the report with the inv_1 hand check. ARCS=ci keeps the
# fixed arcs that CI runs.
VARIATION := $(OUT)/variation
ARCS ?= all
CI_ARCS := sg13g2_inv_1/A sg13g2_nand2_1/A__B1 sg13g2_nor3_1/A__B0_C0 sg13g2_xnor2_1/A__B0
arc_cell = $(firstword $(subst /, ,$(1)))
arc_states = $(if $(filter ci,$(ARCS)),--states $(patsubst $(1)/%,%,$(filter $(1)/%,$(CI_ARCS))))
VARIATION_CELLS := $(if $(filter ci,$(ARCS)),$(filter $(foreach arc,$(CI_ARCS),$(call arc_cell,$(arc))),$(CELLS)),$(CELLS))
VARIATION_RECORDS := $(foreach corner,$(SWEEP_CORNERS),$(foreach cell,$(VARIATION_CELLS),\
	$(VARIATION)/$(ARCS)/$(corner)/$(cell).json))
VARIATION_REPORT := $(OUT)/reports/sensitivities.$(CONFIG).md

$(VARIATION)/delvto.json: $(VENV)/done $(VARIATION_SOURCES) $(SPEC_LIMITS)
	$(MUTAD) delvto --limits $(SPEC_LIMITS) --run-dir $(VARIATION)/delvto --out $@ --report $(VARIATION)/delvto.md

$(VARIATION)/$(ARCS)/%.json: $(VARIATION)/delvto.json $(OUT)/run/%/result.json $$(call drive,$$(*D))
	$(MUTAD) sensitivities --corner $(*D) --limits $(SPEC_LIMITS) --cell $(*F) $(call arc_states,$(*F)) \
		--result $(OUT)/run/$*/result.json --delvto $< --drive $(call drive,$(*D)) \
		--run-dir $(VARIATION)/run/$(ARCS)/$* --out $@

# Ten-stage chains, one record per cell and supply, every chain gated: with ARCS=all every arc of
# every cell at the nominal supply, and the CI arcs at all seven supplies
CHAIN_CI_CELLS := $(filter $(foreach arc,$(CI_ARCS),$(call arc_cell,$(arc))),$(CELLS))
chain_cells = $(if $(and $(filter all,$(ARCS)),$(filter $(NOMINAL),$(1))),$(VARIATION_CELLS),$(CHAIN_CI_CELLS))
chain_states = $(if $(and $(filter all,$(ARCS)),$(filter $(NOMINAL),$(1))),,\
	--states $(patsubst $(2)/%,%,$(filter $(2)/%,$(CI_ARCS))))
CHAIN_RECORDS := $(foreach corner,$(SWEEP_CORNERS),$(foreach cell,$(call chain_cells,$(corner)),\
	$(VARIATION)/chain_$(ARCS)/$(corner)/$(cell).json))

$(VARIATION)/chain_$(ARCS)/%.json: $(VENV)/done $(VARIATION_SOURCES) $(OUT)/run/%/result.json signoff/pending
	$(MUTAD) chain-check --corner $(*D) --limits $(SPEC_LIMITS) $(call chain_states,$(*D),$(*F)) --gate-all \
		--result $(OUT)/run/$*/result.json --run-dir $(VARIATION)/run/$(ARCS)/chain/$* --out $@

# inv_1 behind 0.3 pF drives a stage into the chain load, at the highest and the lowest supply
CHAIN_HEAVY_CELL := sg13g2_inv_1
CHAIN_HEAVY_CORNERS := $(NOMINAL) typ_0p30V_25C
CHAIN_HEAVY_RECORDS := $(foreach corner,$(CHAIN_HEAVY_CORNERS),$(VARIATION)/heavy/$(corner)/$(CHAIN_HEAVY_CELL).json)

$(VARIATION)/heavy/%.json: $(VENV)/done $(VARIATION_SOURCES) $(OUT)/run/%/result.json signoff/pending
	$(MUTAD) heavy-check --corner $(*D) --limits $(SPEC_LIMITS) --result $(OUT)/run/$*/result.json \
		--run-dir $(VARIATION)/run/heavy/$* --out $@

# Pin capacitance against a delay-matched lumped load: nand2_1 A at the highest and the lowest
# supply, and nor3_1 C, whose whole-swing charge is furthest from the kit's
PIN_MATCHES := $(NOMINAL)/sg13g2_nand2_1/A__B1 typ_0p30V_25C/sg13g2_nand2_1/A__B1 $(NOMINAL)/sg13g2_nor3_1/C__A0_B0
PIN_MATCH_RECORDS := $(foreach match,$(PIN_MATCHES),$(VARIATION)/pinmatch/$(match).json)
match_part = $(word $(1),$(subst /, ,$(2)))

$(VARIATION)/pinmatch/%.json: $(VENV)/done $(SOURCES) $$(call drive,$$(call match_part,1,$$*))
	$(MUTAD) pin-match --corner $(call match_part,1,$*) --limits $(SPEC_LIMITS) --cell $(call match_part,2,$*) \
		--state $(call match_part,3,$*) --drive $(call drive,$(call match_part,1,$*)) \
		--run-dir $(VARIATION)/run/pinmatch/$* --out $@

# WID sigma per device size, predicted from the kit's mismatch terms and held to the kit's own Monte
# Carlo; the samplers of the arcs' device classes against their stated distributions, with eq. 11;
# and the shift vectors of every cell, which all supplies of one temperature share
PARAMS := config/variation.toml
SAMPLER_ARCS := $(if $(filter ci,$(ARCS)),$(CI_ARCS),$(VARIATION_CELLS))
SAMPLE_RECORDS := $(foreach cell,$(VARIATION_CELLS),$(VARIATION)/samples/$(ARCS)/$(cell).json)
# CI draws the parameter file's 100 vectors per cell and temperature, the whole library 200
SAMPLE_VECTORS := $(if $(filter ci,$(ARCS)),,--vectors 200)
PARAMS_REPORT := $(OUT)/reports/variation_params.$(CONFIG).md

$(VARIATION)/wid.json: $(VENV)/done $(SAMPLING_SOURCES) $(SPEC_LIMITS) $(PARAMS)
	$(MUTAD) wid --limits $(SPEC_LIMITS) --params $(PARAMS) --run-dir $(VARIATION)/wid --out $@

$(VARIATION)/samplers_$(ARCS).json: $(VARIATION)/wid.json
	$(MUTAD) sampler-check --limits $(SPEC_LIMITS) --params $(PARAMS) --wid $< --arcs $(SAMPLER_ARCS) --out $@

$(VARIATION)/samples/$(ARCS)/%.json: $(VARIATION)/wid.json
	$(MUTAD) samples --limits $(SPEC_LIMITS) --cell $* $(call arc_states,$*) --params $(PARAMS) --wid $< \
		$(SAMPLE_VECTORS) --out $@

$(PARAMS_REPORT): $(VARIATION)/wid.json $(VARIATION)/samplers_$(ARCS).json $(SAMPLE_RECORDS) $(VARIATION_REPORT_SOURCES)
	$(MUTAD) variation-params-report --wid $(VARIATION)/wid.json --samplers $(VARIATION)/samplers_$(ARCS).json \
		--command "make OUT=$(OUT) CONFIG=$(CONFIG) ARCS=$(ARCS) variation" --out $@ $(SAMPLE_RECORDS)

sampling: $(PARAMS_REPORT)

# The response models against full ngspice: per cell and supply one process runs every arc's new
# device-curve points, sampled vectors and tail vectors at the chain point, and the report holds the
# nominal gate and the pending rows of arcs and supplies that no model meets
RESPONSE_RECORDS := $(foreach corner,$(SWEEP_CORNERS),$(foreach cell,$(VARIATION_CELLS),\
	$(VARIATION)/response_$(ARCS)/$(corner)/$(cell).json))
RESPONSE_REPORT := $(OUT)/reports/response.$(CONFIG).md

$(VARIATION)/response_$(ARCS)/%.json: $(VARIATION)/$(ARCS)/%.json $(VARIATION)/samples/$(ARCS)/$$(*F).json \
		$(RESPONSE_SOURCES) $(PARAMS)
	$(MUTAD) response --corner $(*D) --limits $(SPEC_LIMITS) --cell $(*F) --result $(OUT)/run/$*/result.json \
		--sensitivities $< --samples $(VARIATION)/samples/$(ARCS)/$(*F).json --params $(PARAMS) \
		--drive $(call drive,$(*D)) --run-dir $(VARIATION)/run/$(ARCS)/response/$* --out $@

$(RESPONSE_REPORT): $(RESPONSE_RECORDS) signoff/pending $(RESPONSE_SOURCES)
	$(MUTAD) response-report --limits $(SPEC_LIMITS) --command "make OUT=$(OUT) CONFIG=$(CONFIG) ARCS=$(ARCS) variation" \
		$(if $(filter ci,$(ARCS)),,--strict-rows) --gated-arcs $(CI_ARCS) --out $@ $(RESPONSE_RECORDS)

response: $(RESPONSE_REPORT)

# Worst of N paths per cell and supply, from each arc's chosen response model, and the headline report
# with its plot of the worst case against N
WORST_RECORDS := $(foreach corner,$(SWEEP_CORNERS),$(foreach cell,$(VARIATION_CELLS),\
	$(VARIATION)/worst_$(ARCS)/$(corner)/$(cell).json))
WORST_REPORT := $(OUT)/reports/worst_of_n.$(CONFIG).md

$(VARIATION)/worst_$(ARCS)/%.json: $(VARIATION)/response_$(ARCS)/%.json $(VARIATION)/samples/$(ARCS)/$$(*F).json \
		mutad/variation/worst.py $(PARAMS)
	$(MUTAD) worst-of-n --response $< --samples $(VARIATION)/samples/$(ARCS)/$(*F).json --params $(PARAMS) --out $@

$(WORST_REPORT): $(WORST_RECORDS) mutad/variation/worstreport.py
	$(MUTAD) worst-report --command "make OUT=$(OUT) CONFIG=$(CONFIG) ARCS=$(ARCS) variation" \
		--plot $(OUT)/plots/worst_of_n.$(CONFIG).png --out $@ $(WORST_RECORDS)

worst: $(WORST_REPORT)

variation: $(VARIATION_REPORT) $(PARAMS_REPORT) $(RESPONSE_REPORT) $(WORST_REPORT)

# A configuration with the supply sweep runs the variation stage in its main job
all: $(if $(FITS),variation)

$(VARIATION_REPORT): $(VARIATION_RECORDS) $(CHAIN_RECORDS) $(CHAIN_HEAVY_RECORDS) $(PIN_MATCH_RECORDS) \
		$(DEVICES)/thresholds.json $(DEVICES)/currents.json $(VARIATION_REPORT_SOURCES)
	$(MUTAD) variation-report --limits $(SPEC_LIMITS) --delvto $(VARIATION)/delvto.json \
		--chain-checks $(CHAIN_RECORDS) --heavy-checks $(CHAIN_HEAVY_RECORDS) --pin-matches $(PIN_MATCH_RECORDS) \
		--thresholds $(DEVICES)/thresholds.json \
		--currents $(DEVICES)/currents.json --command "make OUT=$(OUT) CONFIG=$(CONFIG) ARCS=$(ARCS) variation" \
		--out $@ $(VARIATION_RECORDS)

# Yosys maps a small design of ours with every library and proves it equivalent
$(OUT)/mapping/%/mapped: $(OUT)/lib/%.lib
	$(MUTAD) mapping --liberty $< --work-dir $(@D)
	touch $@

mapping: $(foreach corner,$(CORNERS),$(OUT)/mapping/$(corner)/mapped)

pending: library
	$(MUTAD) pending --file signoff/pending --lib-dir $(OUT)/lib

# The planted faults rerun one arc's sensitivities against the delvto record, and its shift vectors
# and sampler check against the WID record
signoff: library pending mapping $(FITS) $(VARIATION)/delvto.json $(VARIATION)/wid.json
	$(SIGNOFF) run signoff/$(CONFIG).toml | tee $(OUT)/signoff.$(CONFIG).txt
	tail -n 1 $(OUT)/signoff.$(CONFIG).txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

report: signoff
	$(MAKE) report-only

# Cells whose output transitions at the last load pass the last slew index, each with the error of
# the extrapolated lookup at one such point against ngspice: a listed figure, not a gate
$(OUT)/run/%/extrapolation.json: $(VENV)/done $(SOURCES) $(BEYOND_SOURCES) $$(call drive,$$*) \
		$$(foreach cell,$$(CELLS),$(OUT)/run/$$*/$$(cell)/result.json)
	$(MUTAD) extrapolation --corner $* --limits $(LIMITS) --cells $(CELLS) --run-root $(OUT)/run \
		--run-dir $(OUT)/run/$*/extrapolation --drive $(call drive,$*) --out $@

# Per corner: unseen points, grid points, CPU time and lookups past the last slew index; where the
# kit ships tables, also the errors against them
report-only: $(VENV)/done $(foreach corner,$(CORNERS),$(OUT)/run/$(corner)/extrapolation.json)
	$(foreach corner,$(CORNERS),$(MUTAD) report --corner $(corner) --limits $(LIMITS) --cells $(CELLS) --run-root $(OUT)/run \
		--signoff build/signoff/$(CONFIG) --extrapolation $(OUT)/run/$(corner)/extrapolation.json \
		--drive $(call drive,$(corner)) --out $(OUT)/reports/$(corner).md &&) true
	$(MUTAD) summary --corners $(CORNERS) --cells $(CELLS) --run-root $(OUT)/run \
		--command "make OUT=$(OUT) CONFIG=$(CONFIG)" --out $(OUT)/reports/$(CONFIG).md
	$(foreach corner,$(KIT_CORNERS),$(MUTAD) histograms --corner $(corner) --cells $(CELLS) \
		--run-root $(OUT)/run --lib-dir $(OUT)/lib --signoff build/signoff/$(CONFIG) --plots $(OUT)/plots \
		--out $(OUT)/reports/errors_$(corner).md &&) true

# The samples that CI characterises afresh and signs off whole: every cell at the nominal corner,
# four cells at the six sweep corners and four at the kit's slow and fast corners. The libraries
# build under one job server.
CI_CONFIGS := nominal sweep kit_sample

ci: ci-library
	$(MAKE) OUT=build/ci CONFIG=sweep ARCS=ci variation
	$(foreach config,$(CI_CONFIGS),$(MAKE) OUT=build/ci CONFIG=$(config) report &&) true

ci-library: $(addprefix ci-library-,$(CI_CONFIGS))

ci-sampling:
	$(MAKE) OUT=build/ci CONFIG=sweep ARCS=ci sampling

ci-library-%:
	$(MAKE) OUT=build/ci CONFIG=$* library

# Production bench at nominal against one process per point and against a ten times smaller step
# cap, and the step cap alone at the slow end of every other corner of the supply sweep
bench: $(foreach corner,$(SWEEP_CORNERS),build/reports/bench_$(corner).md)

build/reports/bench_%.md: $(VENV)/done $(SOURCES) $$(call drive,$$*)
	$(MUTAD) bench --corner $* --limits $(SPEC_LIMITS) --run-dir build/bench/$* --drive $(call drive,$*) --out $@

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build/run build/lib build/samples build/signoff build/reports build/ci build/bench build/mapping \
		build/devices build/fanout build/variation
