# ==============================================================================
# Makefile    build, test and sign off the pa15t library
# ==============================================================================

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
PASIZE  := $(VENV)/bin/pasize
BUILD   := build
CONFIG  := signoff/pa15t.toml
CELLS   := $(shell $(PYTHON) -c "import tomllib; \
             print(' '.join(c.split('__', 1)[1] for c in tomllib.load(open('$(CONFIG)', 'rb'))['library']['cells']))")

.PHONY: all install cells drawn views-committed test signoff check clean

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

drawn: cells
	signoff run $(CONFIG) --only drawn

# Refreshes the committed schematic and LEF copies from build/
views-committed: cells
	cp $(BUILD)/cdl/*.cdl cells/
	cp $(BUILD)/lef/*.lef lef/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# pytest exits 5 when it collects no test, which counts as a failure here
test: install
	@$(PY) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest ran no test"; exit 1; fi; exit $$status

signoff: cells
	signoff run $(CONFIG)

check: cells test signoff

clean:
	rm -rf $(BUILD)
