# MUTAD flow. `make` builds and signs off the libraries, `make test` runs the tests.

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
MUTAD := $(PY) -m mutad.cli
SIGNOFF ?= signoff

CORNER := typ_1p20V_25C
CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_o21ai_1
RUN := build/run/$(CORNER)
LIB := build/lib/$(CORNER)
SOURCES := $(wildcard mutad/*.py mutad/decks/*.j2 mutad/templates/*.j2) signoff/mutad.limits.toml

.PHONY: all library signoff report test pending setup refine report-only clean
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

# Generator, run when models, cells or corners change; its grid file is committed and CI does not refine
refine: $(VENV)/done
	$(MAKE) $(foreach cell,$(CELLS),build/refine/$(CORNER)/$(cell)/refine.json)
	$(MUTAD) refine-merge --corner $(CORNER) --report build/reports/refine_$(CORNER).md $(foreach cell,$(CELLS),build/refine/$(CORNER)/$(cell)/refine.json)

build/refine/$(CORNER)/%/refine.json: $(VENV)/done $(SOURCES)
	$(MUTAD) refine --corner $(CORNER) --cell $* --run-dir build/refine/$(CORNER)/$*

$(LIB)/header.lib: $(VENV)/done $(SOURCES)
	$(MUTAD) header --corner $(CORNER) --out $@

build/lib/$(CORNER).lib: $(LIB)/header.lib $(foreach cell,$(CELLS),$(LIB)/$(cell).status)
	cat $(LIB)/header.lib $(foreach cell,$(CELLS),$$(test -f $(LIB)/$(cell).lib && echo $(LIB)/$(cell).lib)) > $@
	echo "}" >> $@

library: build/lib/$(CORNER).lib

pending: library
	$(MUTAD) pending --file signoff/pending --lib-dir build/lib

signoff: library pending
	$(SIGNOFF) run signoff/mutad.toml

report: signoff report-only

report-only: $(VENV)/done
	$(MUTAD) report --corner $(CORNER) --cells $(CELLS) --signoff build/signoff/mutad \
		--out build/reports/$(CORNER).md

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build/run build/lib build/signoff build/reports
