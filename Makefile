# elk-trim build and sign-off

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
ELK := $(PYTHON) -m elk_trim
CONFIG := signoff/pdro.toml
# Jobs that make test runs side by side, and pytest's workers. Every ngspice run has one thread
JOBS ?= $(shell nproc)

.PHONY: all setup netlist layout signoff extract rcomp-table characterise characterise-check check-composite check-decomposition check-modes solver-sweep crossings startup-grid sigma-trace best-code unit test clean

all: netlist layout signoff

# Python environment
$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-build-isolation --no-deps --no-index -e .
	$(PYTHON) -m pip install --quiet numpy spicelib pytest pytest-xdist
	touch $@

setup: $(VENV)/ready

# Build from source
netlist: setup
	$(ELK) spec
	$(ELK) netlist

layout: netlist
	$(ELK) layout

# Sign-off
signoff: layout
	signoff run $(CONFIG)

extract: layout
	signoff extract $(CONFIG) pdro_rcomp

rcomp-table: extract
	$(ELK) rcomp-table

# Device characterisation
characterise: setup
	$(ELK) characterise

characterise-check: setup
	mkdir -p build
	cp design/characterisation.csv build/characterisation.committed.csv
	$(ELK) characterise
	cmp build/characterisation.committed.csv design/characterisation.csv
	@echo "characterise: design/characterisation.csv is reproduced"

# Own checks
check-composite: netlist
	$(ELK) check-composite

check-decomposition: netlist
	$(ELK) check-decomposition

check-modes: netlist
	$(ELK) check-modes

# Outside CI: the period benches at the solver settings of the simulation cost review
solver-sweep: netlist
	$(ELK) solver-sweep

# Outside CI: the core bench at corners, temperatures and supplies outside the sign-off corners
crossings: netlist
	$(ELK) crossings

# Outside CI: the block's period bench at every section of the kit at -20 and 100 C and 1.1 V
startup-grid: netlist
	$(ELK) startup-grid

# Outside CI: the rcomp_best bench's code against every code at tt
best-code: netlist
	$(ELK) best-code

# Outside CI: the mismatch sigma of f traced to the thresholds of its devices
sigma-trace: netlist
	$(ELK) sigma-trace

# Tests
unit: setup
	$(PYTHON) -m pytest -n $(JOBS) tests

# The unit tests, the own checks and sign-off share the cores, JOBS at a time, each target's
# output kept together. The resistance table extracts in sign-off's folder, so it runs after
test:
	$(MAKE) -j$(JOBS) --output-sync=target unit characterise-check check-composite \
	    check-decomposition check-modes all
	$(MAKE) rcomp-table

clean:
	rm -rf build
