# PRAWL: build, verify and characterise the library.  See README.md.
SHELL := /bin/bash
PY    := .venv/bin/python
JOBS  ?= $(shell nproc)
export PDK := ihp-sg13g2
export PRAWL_JOBS := $(JOBS)
export OMP_NUM_THREADS := 1

.PHONY: all setup cells test test-fast clean

all: cells

setup: .venv/.done
.venv/.done: pyproject.toml
	@for t in magic netgen klayout ngspice yosys openroad sta iverilog; do \
	  command -v $$t >/dev/null || { echo "setup: required tool '$$t' is not on PATH"; exit 1; }; done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: PDK_ROOT must hold ihp-sg13g2"; exit 1; }
	@test -x "$$PYTHON_EXE" || { echo "setup: PYTHON_EXE (EDA Python for run_drc.py) is not set"; exit 1; }
	python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

# Build every cell from source, kit DRC + LVS, abutment array, library LEF, reports/cells.md
cells: setup
	$(PY) -m prawl.build --jobs $(JOBS)

test: cells
	$(PY) -m pytest -q -rP -n $(JOBS) tests

test-fast: setup
	$(PY) -m pytest -q -n $(JOBS) tests -m "not slow"

clean:
	rm -rf build
