# ----------------------------------------------------------------------------
# Makefile  Build and test of skcellsynth and the skcell7t library
# ----------------------------------------------------------------------------

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
BIN    := $(VENV)/bin
BUILD  := build

CELLS  := skcell7t_xor2_tg skcell7t_inv_x1 skcell7t_inv_x4 skcell7t_buf_x2 skcell7t_latn \
          skcell7t_c2 skcell7t_c2r skcell7t_schmitt_inv skcell7t_tiehi skcell7t_tielo \
          skcell7t_tap skcell7t_fill_x1 skcell7t_fill_x2
GDS    := $(CELLS:%=$(BUILD)/gds/%.gds)
VIEWS  := $(CELLS:%=lef/%.lef)
SOURCES := $(wildcard src/skcellsynth/*.py)
JOBS    ?= $(shell nproc 2> /dev/null || echo 1)

# The sources of this tree, not the editable install's, so that a copy
# with a deliberate test bug builds with its own patched code.
SYNTH   := PYTHONPATH=$(CURDIR)/src $(BIN)/python -m skcellsynth

REGRESS_CDL := $(sort $(wildcard tests/cases/regress/*.cdl))

.PHONY: all env cells views regress adder test pytest signoff skew bench clean study-route

all: views

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

env: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Cells and committed views
# ----------------------------------------------------------------------------

cells: $(GDS)

$(BUILD)/gds/%.gds: tests/cases/%.cdl $(SOURCES) $(VENV)/ready
	@mkdir -p $(BUILD)/reports
	$(SYNTH) build $< --core --out $(BUILD) > $(BUILD)/reports/$*.json || { rm -f $(BUILD)/reports/$*.json; exit 1; }

views: $(VIEWS)

lef/%.lef: $(BUILD)/gds/%.gds
	cp $(BUILD)/lef/$*.lef $@

# ----------------------------------------------------------------------------
# Regression cells
# ----------------------------------------------------------------------------

# Every cell is built even when one fails, in worker processes forked after
# one import, and the target fails at the end. The old views of a cell go
# before its build, so that a failed build leaves no stale cell for
# sign-off to judge.
regress: $(VENV)/ready
	@mkdir -p $(BUILD)/regress
	$(SYNTH) batch $(REGRESS_CDL) --out $(BUILD)/regress --jobs $(JOBS)

# ----------------------------------------------------------------------------
# The full adder
# ----------------------------------------------------------------------------

# skcell7t_fa_tg builds with --core, but its build takes several minutes
# of CPU, over the cells stage's budget, so it is not one of CELLS yet:
# this target builds it as make cells would, runs the drawn checks of
# signoff/adder.toml on it and never fails; its rows stand in
# signoff/pending until it joins the library.
adder: $(VENV)/ready $(BUILD)/gds/skcell7t_tap.gds
	@mkdir -p $(BUILD)/adder
	@$(SYNTH) build tests/cases/skcell7t_fa_tg.cdl --core --out $(BUILD)/adder \
	  > $(BUILD)/adder/skcell7t_fa_tg.json && echo "skcell7t_fa_tg built" \
	  && { signoff run signoff/adder.toml --only drc,lvs,lef || true; } \
	  || echo "skcell7t_fa_tg not built (listed in signoff/pending)"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The committed views are not refreshed here, so that sign-off compares
# them with the cells just built. A regression cell that does not build
# has no layout, so its own sign-off fails it and decides the status.
# pytest runs as two processes, one core each: the placer's exact and use
# case 1 tests (tests/test_place_exact.py, about half the stage's time) and
# the rest. Both must pass.
test: cells
	@start=$$(date +%s); mkdir -p $(BUILD); \
	  $(BIN)/python -m pytest -q -p no:cacheprovider tests/test_place_exact.py > $(BUILD)/pytest_exact.txt 2>&1 & \
	  exact=$$!; $(BIN)/python -m pytest -q --ignore=tests/test_place_exact.py; status=$$?; \
	  wait $$exact; exact_status=$$?; echo "=== tests/test_place_exact.py"; cat $(BUILD)/pytest_exact.txt; \
	  echo "stage pytest: $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] && [ $$exact_status -eq 0 ]
	@start=$$(date +%s); signoff run signoff/skcell7t.toml; status=$$?; \
	  echo "stage signoff: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory skew; status=$$?; \
	  echo "stage signoff skew: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory adder; \
	  echo "stage adder: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory regress; \
	  echo "stage regress: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run signoff/regress.toml --only drc,lvs,lef; status=$$?; \
	  echo "stage signoff regress: $$(( $$(date +%s) - start )) s"; exit $$status

pytest: env
	$(BIN)/python -m pytest -q

signoff: cells
	signoff run signoff/skcell7t.toml

# Every row's figure at every corner is printed from sign-off's own table.
skew: cells
	signoff run signoff/skcell7t_skew.toml --only spec -v
	cat $(BUILD)/signoff/skcell7t_skew/spec/values.csv

bench: env
	$(BIN)/python scripts/bench_synth.py $(CELLS:%=tests/cases/%.cdl) tests/cases/skcell7t_fa_tg.cdl $(REGRESS_CDL)

clean:
	rm -rf $(BUILD)

# The exact routing study of one cell's frames (not in CI), for example
# make study-route CELL=skcell7t_fa_tg
STUDY_WORK    ?= 120
STUDY_WORKERS ?= 4
STUDY_FLAGS   ?= --build
STUDY_CDL      = $(firstword $(wildcard tests/cases/$(CELL).cdl tests/cases/regress/$(CELL).cdl))

study-route: $(VENV)/ready
	@test -n "$(STUDY_CDL)" || { echo "study-route: no tests/cases/$(CELL).cdl or tests/cases/regress/$(CELL).cdl" >&2; exit 2; }
	PYTHONPATH=$(CURDIR)/src $(BIN)/python -m skcellsynth.study $(STUDY_CDL) --work $(STUDY_WORK) --workers $(STUDY_WORKERS) $(STUDY_FLAGS)
