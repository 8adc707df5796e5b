# ----------------------------------------------------------------------------
# Makefile  Build and test of skcellsynth and the skcell7t library
# ----------------------------------------------------------------------------

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
BIN    := $(VENV)/bin
BUILD  := build

CELLS  := skcell7t_xor2_tg skcell7t_inv_x1 skcell7t_tap skcell7t_fill_x1 skcell7t_fill_x2
GDS    := $(CELLS:%=$(BUILD)/gds/%.gds)
VIEWS  := $(CELLS:%=lef/%.lef)
SOURCES := $(wildcard src/skcellsynth/*.py)

.PHONY: all env cells views test pytest signoff bench clean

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
	$(BIN)/skcellsynth build $< --out $(BUILD) > $(BUILD)/reports/$*.json || { rm -f $(BUILD)/reports/$*.json; exit 1; }

views: $(VIEWS)

lef/%.lef: $(BUILD)/gds/%.gds
	cp $(BUILD)/lef/$*.lef $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The committed views are not refreshed here, so that sign-off compares
# them with the cells just built.
test: cells
	@start=$$(date +%s); $(BIN)/python -m pytest -q; status=$$?; \
	  echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/skcell7t.toml; status=$$?; \
	  echo "stage signoff: $$(( $$(date +%s) - start )) s"; exit $$status

pytest: env
	$(BIN)/python -m pytest -q

signoff: cells
	signoff run signoff/skcell7t.toml

bench: env
	$(BIN)/python scripts/bench_synth.py $(CELLS:%=tests/cases/%.cdl)

clean:
	rm -rf $(BUILD)
