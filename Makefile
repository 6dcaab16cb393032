# elk-trim build and sign-off

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
ELK := $(VENV)/bin/elk-trim
CONFIG := signoff/pdro.toml

.PHONY: all setup netlist layout signoff extract rcomp-table unit test clean

all: netlist layout signoff

# Python environment
$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-build-isolation --no-deps --no-index -e .
	$(PYTHON) -m pip install --quiet pytest
	touch $@

setup: $(VENV)/ready

# Build from source
netlist: setup
	$(ELK) spec
	$(ELK) netlist

layout: netlist
	$(ELK) layout

# Sign-off
signoff:
	signoff run $(CONFIG)

extract: layout
	signoff extract $(CONFIG) pdro_rcomp

rcomp-table: extract
	$(ELK) rcomp-table

# Tests
unit: setup
	$(PYTHON) -m pytest tests

test: unit all rcomp-table

clean:
	rm -rf build
