# MUTAD flow. `make` builds and signs off the libraries, `make test` runs the tests.

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
MUTAD := $(PY) -m mutad.cli
SIGNOFF ?= signoff

CORNER := typ_1p20V_25C
CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_o21ai_1 sg13g2_a221oi_1 sg13g2_mux2_1 \
	sg13g2_xnor2_1 sg13g2_buf_8
# Build root: build for the whole library, build/ci for the sample that CI signs off
OUT ?= build
CONFIG ?= mutad
RUN := $(OUT)/run/$(CORNER)
LIB := $(OUT)/lib/$(CORNER)
SOURCES := $(wildcard mutad/*.py mutad/decks/*.j2 mutad/templates/*.j2) signoff/mutad.limits.toml

.PHONY: all library samples update-samples mapping thresholds signoff report test pending setup refine \
	report-only bench ci clean
.DELETE_ON_ERROR:
.SECONDARY:

all: signoff report

setup: $(VENV)/done

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

# One ngspice process per cell for the grid, one more for its unseen points
$(RUN)/%/result.json: $(VENV)/done $(SOURCES) config/grids/$(CORNER).toml
	$(MUTAD) characterise --corner $(CORNER) --cell $* --run-dir $(RUN)/$*

$(RUN)/%/unseen.json: $(RUN)/%/result.json
	$(MUTAD) unseen --corner $(CORNER) --cell $* --run-dir $(RUN)/$*

# Writes CELL.lib, or CELL.miss for a cell left out by the unseen-point gate
$(LIB)/%.status: $(RUN)/%/unseen.json
	$(MUTAD) liberty --corner $(CORNER) --cell $* --run-dir $(RUN)/$* --out $(LIB)/$*.lib
	touch $@

# Generator, run when models, cells or corners change; its grid file is committed and CI does not
# refine. Each input pin of a cell is refined in its own job.
REFINE := build/refine/$(CORNER)

refine: $(VENV)/done
	$(MAKE) $(addprefix $(REFINE)/,$(addsuffix .json,$(shell $(MUTAD) pins $(CELLS))))
	$(MUTAD) refine-merge --corner $(CORNER) --report reports/refine_$(CORNER).md \
		$(addprefix $(REFINE)/,$(addsuffix .json,$(shell $(MUTAD) pins $(CELLS))))

$(REFINE)/%.json: $(VENV)/done $(SOURCES)
	$(MUTAD) refine --corner $(CORNER) --cell $(*D) --pin $(*F) --run-dir $(REFINE)/$* --out $@

$(LIB)/header.lib: $(VENV)/done $(SOURCES) config/grids/$(CORNER).toml
	$(MUTAD) header --corner $(CORNER) --out $@

$(OUT)/lib/$(CORNER).lib: $(LIB)/header.lib $(foreach cell,$(CELLS),$(LIB)/$(cell).status)
	cat $(LIB)/header.lib $(foreach cell,$(CELLS),$$(test -f $(LIB)/$(cell).lib && echo $(LIB)/$(cell).lib)) > $@
	echo "}" >> $@

library: $(OUT)/lib/$(CORNER).lib samples

# Whole one-cell libraries that signoff holds to the committed copies in samples/
SAMPLES := sg13g2_nor3_1 sg13g2_o21ai_1

samples: $(foreach cell,$(SAMPLES),$(OUT)/samples/$(cell).$(CORNER).lib)

$(OUT)/samples/%.$(CORNER).lib: $(LIB)/header.lib $(LIB)/%.status
	mkdir -p $(OUT)/samples
	test -f $(LIB)/$*.lib || { echo "sample cell $* was left out of the library" >&2; exit 1; }
	cat $(LIB)/header.lib $(LIB)/$*.lib > $@
	echo "}" >> $@

update-samples: samples
	cp $(OUT)/samples/*.lib samples/

# Id-Vg thresholds of every device size; fails unless the lowest supply lies below them
thresholds: $(VENV)/done
	$(MUTAD) thresholds --corner $(CORNER) --run-dir $(OUT)/devices/$(CORNER) \
		--out $(OUT)/reports/thresholds_$(CORNER).md

# Yosys maps a small design of ours with the library and proves it equivalent
mapping: library
	$(MUTAD) mapping --liberty $(OUT)/lib/$(CORNER).lib --work-dir $(OUT)/mapping/$(CORNER)

pending: library
	$(MUTAD) pending --file signoff/pending --lib-dir $(OUT)/lib

signoff: library pending mapping thresholds
	$(SIGNOFF) run signoff/$(CONFIG).toml | tee $(OUT)/signoff.txt
	tail -n 1 $(OUT)/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

report: signoff
	$(MAKE) report-only

report-only: $(VENV)/done
	$(MUTAD) report --corner $(CORNER) --cells $(CELLS) --run-root $(OUT)/run --signoff build/signoff/$(CONFIG) \
		--out $(OUT)/reports/$(CORNER).md
	$(MUTAD) histograms --corner $(CORNER) --cells $(CELLS) --run-root $(OUT)/run --lib-dir $(OUT)/lib \
		--signoff build/signoff/$(CONFIG) --plots $(OUT)/plots --out $(OUT)/reports/errors_$(CORNER).md

# The fixed sample that CI characterises afresh and signs off whole: every cell at the nominal corner
ci:
	$(MAKE) OUT=build/ci CONFIG=nominal report

# Production bench against one process per point and against a ten times smaller step cap
bench: $(VENV)/done
	$(MUTAD) bench --corner $(CORNER) --run-dir build/bench/$(CORNER) --out build/reports/bench_$(CORNER).md

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build/run build/lib build/samples build/signoff build/reports build/ci build/bench
