# ==============================================================================
# Makefile    build, test and sign off the pa15t library
# ==============================================================================

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
PASIZE  := $(VENV)/bin/pasize
BUILD   := build
CONFIG  := signoff/pa15t.toml
CORNERS := tt,ss
JOBS    ?=
CELLS   := $(shell $(PYTHON) -c "import tomllib; \
             print(' '.join(c.split('__', 1)[1] for c in tomllib.load(open('$(CONFIG)', 'rb'))['library']['cells']))")

.PHONY: all install cells extract char views drawn views-committed cases draw-times block test signoff check clean

all: drawn

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

cells: install
	@for cell in $(CELLS); do $(PASIZE) draw $$cell -o $(BUILD) || exit 1; done

# ------------------------------------------------------------------------------
# Characterisation and library views
# ------------------------------------------------------------------------------

extract: cells
	signoff extract $(CONFIG)

# JOBS limits the parallel ngspice runs (default: every usable core)
char: extract
	$(PASIZE) char $(CELLS) --corner $(CORNERS) $(if $(JOBS),-j $(JOBS))

views: char
	$(PASIZE) views

drawn: views block
	signoff run $(CONFIG) --only drawn

# Refreshes the committed schematic, LEF, Liberty and Verilog copies from build/
views-committed: views
	cp $(BUILD)/cdl/*.cdl cells/
	cp $(BUILD)/lef/*.lef lef/
	mkdir -p lib verilog
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/

# Each build of tests/cases/builds.toml draws the library and test cells
# into build/cases/NAME and runs the drawn checks on them
cases: install
	$(PY) tests/run_cases.py

# Draws every case cell on one core and writes reports/draw_times.csv
draw-times: install
	$(PY) tests/draw_times.py

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------

BLOCK_WORK := $(BUILD)/block
BLOCK_DONE := $(BLOCK_WORK)/results/pa15t/pa15t_block/base

# Each run starts from empty flow folders, because the platform is made anew
block: views
	@if [ -z "$(FLOW_HOME)" ]; then echo "FLOW_HOME is not set (OpenROAD-flow-scripts)" >&2; exit 1; fi
	$(PY) block/generate.py --config $(CONFIG) -o $(BLOCK_WORK)/pa15t_block.v
	$(PY) block/make_platform.py --config $(CONFIG) -o $(BUILD)/platform/pa15t
	rm -rf $(BLOCK_WORK)/results $(BLOCK_WORK)/logs $(BLOCK_WORK)/reports $(BLOCK_WORK)/objects
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/config.mk finish
	$(PY) block/generate.py -o $(BLOCK_WORK)/pa15t_block.v --kept $(BLOCK_DONE)/6_final.v

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# pytest exits 5 when it collects no test, which counts as a failure here.
# The cross-check tests read the characterised inv_2.
test: views
	@$(PY) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest ran no test"; exit 1; fi; exit $$status

signoff: views block
	signoff run $(CONFIG)

check: views test cases signoff

clean:
	rm -rf $(BUILD)
