# PRAWL: build, verify and characterise the library.  See README.md.
SHELL := /bin/bash
PY    := .venv/bin/python
JOBS  ?= $(shell env -u OMP_NUM_THREADS nproc)
export PDK := ihp-sg13g2
export PRAWL_JOBS := $(JOBS)
export OMP_NUM_THREADS := 1

# run a command and print its wall time
stage = t0=$$(date +%s); $(2) || exit 1; echo "== stage $(1): $$(( $$(date +%s) - t0 )) s"

.PHONY: all setup cells char views compare funcsim timber timber-calibrate timber-char timber-extracted libcheck-full tap-rule test unmet clean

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

# Full characterisation: every cell at tt, ss and ff on the extracted netlists -> build/char
# (the TIMBER elements and generators have their own target: their numbers are kept in timber/char/)
char: cells
	$(PY) -m prawl.char --jobs $(JOBS)

# Liberty numbers of the TIMBER elements and generators (char = "kept") -> timber/char/ (commit
# it, then make views); the elements 1732 s on 8 processes (constraints in the group), each
# generator job 131-514 s on its own load index
KEPT := TBLAT_1,TBFF2_1,TBFF3_1,DCKGEN2C2_1,DCKGEN2C4_1,DCKGEN3C2_1,DCKGEN3C4_1
# Independent Liberty check of every cell at every corner (tests/test_libcheck.py runs CI's sample)
libcheck-full: cells
	$(PY) -m prawl.verify.libcheck --full --jobs $(JOBS) --report reports/libcheck.md

# The tap rule (template/prawl.toml [tap]) against the kit DRC: every arrangement of FILL_4 and
# FILL_1 up to one site past its limits -> reports/tap_rule.md (tests/test_tap_rule.py runs CI's rows)
tap-rule: cells
	$(PY) -m prawl.verify.taprule

timber-char: cells
	$(PY) -m prawl.char --cells $(KEPT) --keep --jobs $(JOBS)

# Released views libs.ref/prawl/{cdl,lef,lib,verilog} from build/ (commit them)
views:
	$(PY) -m prawl.views

# reports/compare_kit.md (PRAWL beside sg13g2_stdcell)
compare:
	$(PY) -m prawl.compare

# Functional proof on the extracted netlists at tt and ss against the Verilog models
funcsim:
	$(PY) -m prawl.verify.funcsim --corners tt,ss

# TIMBER (schematic level): every variant, corner, select level, glitch, relay and power bench;
# rewrites reports/timber_{rules,margin,power}_cdl.md (18 min on 8 processes, measured in stop 11)
timber: setup
	$(PY) -m prawl.timber --full --reports -j $(JOBS)

# Measure the interval windows and rewrite b_ns/dq_ns in timber/params.toml (39 min on 3 processes, stop 11)
timber-calibrate: setup
	$(PY) -m prawl.timber --calibrate -j $(JOBS)

# The same benches on the extracted (R and C) netlists of the built cells: calibrate (b_ns_pex,
# dq_ns_pex, hold_ns_pex), then the full sweep; rewrites reports/timber_*.md with the schematic values
# beside (calibration 28 min on 7 processes, sweep 18 min on 8, on the committed reports' run)
timber-extracted: setup
	PRAWL_TIMBER_NETLIST=extracted $(PY) -m prawl.timber --calibrate -j $(JOBS)
	PRAWL_TIMBER_NETLIST=extracted $(PY) -m prawl.timber --full --reports -j $(JOBS)

# CI: every stage timed.  Build + DRC/LVS, full characterisation, then the tests (released
# views regenerated and compared, functional proof, TIMBER rules, integrity damages, routed block);
# the run skips nothing (prawl.testrun --forbid-skips) and records each test's outcome for `unmet`;
# a listed miss (spec/misses.toml: a case that fails in the current design) fails nothing
test: setup
	@$(call stage,cells,$(PY) -m prawl.build --jobs $(JOBS))
	@$(call stage,char,$(PY) -m prawl.char --jobs $(JOBS))
	@$(call stage,libcheck,$(PY) -m prawl.verify.libcheck --simulate-only --jobs $(JOBS))
	@rm -f build/testrun.json
	@$(call stage,pytest,$(PY) -m pytest -q -rP -n $(JOBS) --durations=15 -p prawl.testrun \
	  --forbid-skips --misses spec/misses.toml --results build/testrun.json tests)

# The unmet list (SPEC.md "Unmet list") from the last `make test`: reports/unmet.md
# (.ci/run prints it last, with its wall time: make unmet UNMET_ARGS="--wall S --cores N")
unmet: setup
	@$(PY) -m prawl.unmet $(UNMET_ARGS)

clean:
	rm -rf build
