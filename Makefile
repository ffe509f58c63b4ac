# ==============================================================================
# Makefile : Kemlay build, tests and sign-off
# ==============================================================================

VENV      := .venv
PYTHON    ?= $(VENV)/bin/python
BUILD     := build/primitives
SIGNOFFS  := signoff/primitives.toml signoff/driver.toml

# Sources of this tree win over any installed copy, also in fault copies
export PYTHONPATH := $(CURDIR)
export PATH       := $(abspath $(dir $(PYTHON))):$(PATH)

.PHONY: all build test signoff netlists

all: build test signoff

$(VENV)/bin/python: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --editable '.[test]'

# ------------------------------------------------------------------------------
# Layouts and netlists
# ------------------------------------------------------------------------------

build: | $(PYTHON)
	rm -rf $(BUILD)
	$(PYTHON) -m kemlay.cli build designs/primitives/cells.toml -o $(BUILD)

# Committed schematic netlists, held equal to the built ones by [[rebuilt]]
netlists: build
	cp $(BUILD)/*.spice netlists/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: | $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: build
	@for config in $(SIGNOFFS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.txt 2>&1; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.txt; \
	done
