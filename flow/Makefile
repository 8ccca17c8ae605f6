# PRAWL block flow: any Verilog design on PRAWL rows, from RTL to a merged GDS, CDL and SPEF,
# then STA at three corners and the kit DRC and LVS.
#
#   make -C flow                      # the every-cell block (designs/prawl_allcells.v)
#   make -C flow VERILOG_FILES=my.v TOP=mytop CLOCK_PORT=clk [CLOCK_PERIOD=20]   (CLOCK_PORT="clk_a clk_b": a clock each)
#   make -C flow gcd                  # OpenROAD-flow-scripts' gcd, read from $(FLOW_HOME)
#
# Every step writes build/flow/<TOP>/logs/<step>.log and <step>.time; a failing step stops the
# flow with its name and log.  `run` (the default) starts from a clean work folder, so no result
# of an earlier run is ever reported as this run's.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
.DELETE_ON_ERROR:
.SUFFIXES:

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT     := $(abspath $(FLOW_DIR)/..)
PY       ?= $(ROOT)/.venv/bin/python

# ---- design (user variables)
VERILOG_FILES ?= $(FLOW_DIR)/designs/prawl_allcells.v
TOP           ?= prawl_allcells
CLOCK_PORT    ?= clk
# empty: the study's period and IO delay of template/signoff.toml (SPEC.md "Sign-off values")
CLOCK_PERIOD  ?=
IO_PCT        ?=
SDC           ?= $(FLOW_DIR)/scripts/constraint.sdc
CORE_UTIL     ?= 45
CORE_SIZE     ?=
PLACE_DENSITY ?= 0.65
CORE_MARGIN   ?= 4.0
PDN_PITCH     ?= 40
PDN_WIDTH     ?= 1.6
THREADS       ?= 2
CTS_BUF       ?= CLKBUF_4
# require every row cell in the routed block (the every-cell block sets it)
CHECK_CELLS   ?= $(if $(filter prawl_allcells,$(TOP)),1,0)

# ---- library (released views; override LEF/CDL/LIB_* to run on a build's own views)
LIB_DIR   ?= $(ROOT)/libs.ref/prawl
LEF       ?= $(LIB_DIR)/lef/prawl.lef
CDL       ?= $(LIB_DIR)/cdl/prawl.cdl
LIB_TT    ?= $(LIB_DIR)/lib/prawl_tt_3p30V_27C.lib
LIB_SS    ?= $(LIB_DIR)/lib/prawl_ss_3p00V_125C.lib
LIB_FF    ?= $(LIB_DIR)/lib/prawl_ff_3p60V_m40C.lib
CELL_GDS_DIR ?= $(ROOT)/build/cells
KIT       := $(PDK_ROOT)/ihp-sg13g2
TECH_LEF  ?= $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYER_MAP ?= $(KIT)/libs.tech/klayout/tech/sg13g2.map
# OpenRCX rules: the file per corner is template/corners.toml's rcx (platform.tcl prawl(rcx_*))
RCX_DIR   ?= $(KIT)/libs.tech/librelane/openrcx

# ---- work folder
WORK    ?= $(ROOT)/build/flow/$(TOP)
R       := $(WORK)/results
RPT     := $(WORK)/reports
LOG     := $(WORK)/logs
PLATFORM_TCL := $(WORK)/platform.tcl

export TMPDIR := /tmp
export PDK := ihp-sg13g2
export VERILOG_FILES TOP SDC CORE_UTIL CORE_SIZE PLACE_DENSITY \
       PDN_PITCH PDN_WIDTH THREADS LEF LIB_TT LIB_SS LIB_FF TECH_LEF PLATFORM_TCL
export RESULTS := $(R)
export REPORTS := $(RPT)
export SYNTH_V := $(R)/1_synth.v
export CDL_MASTERS := $(CDL)
export OMP_NUM_THREADS := 1
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))

# step NAME, COMMAND: run with log and wall time; on failure name the step and its log
define step
@mkdir -p $(LOG) $(R) $(RPT)
@echo "flow: $(1)"
@t0=$$EPOCHREALTIME; \
if ! { $(2); } > $(LOG)/$(1).log 2>&1; then \
  tail -n 15 $(LOG)/$(1).log | sed 's/^/    /'; \
  echo "flow: step '$(1)' failed; log: $(LOG)/$(1).log"; exit 1; fi; \
awk -v a=$$t0 -v b=$$EPOCHREALTIME 'BEGIN { printf "%.2f\n", b - a }' > $(LOG)/$(1).time
endef

OR := openroad -no_init -no_splash -exit

.PHONY: notap-drc note wire-caps run all clean check-inputs synth floorplan place cts grt drt finish gds sta signoff report gcd

run: check-inputs
	rm -rf $(WORK)
	$(MAKE) -f $(FLOW_DIR)/Makefile all
	@echo "flow: $(TOP) done; results in $(R), summary in $(RPT)/summary.json"

all: report

check-inputs:
	@for f in $(VERILOG_FILES); do test -r "$$f" || { echo "flow: step 'inputs' failed: Verilog file '$$f' not found"; exit 1; }; done
	@for f in $(LEF) $(CDL) $(LIB_TT) $(LIB_SS) $(LIB_FF) $(TECH_LEF) $(LAYER_MAP) $(SDC); do \
	  test -r "$$f" || { echo "flow: step 'inputs' failed: '$$f' not found (build and release the library views first)"; exit 1; }; done

$(PLATFORM_TCL): $(LEF) $(LIB_TT) $(ROOT)/template/prawl.toml $(ROOT)/template/signoff.toml $(ROOT)/template/corners.toml \
  $(FLOW_DIR)/parasitics.toml
	$(call step,config,$(PY) -m prawl.flow config --lib $(LIB_TT) --lef $(LEF) --out $@ --margin $(CORE_MARGIN) \
	  --cts-buf $(CTS_BUF) --clock-port "$(CLOCK_PORT)" --rcx-dir $(RCX_DIR) --tech-lef $(TECH_LEF) \
	  $(if $(CLOCK_PERIOD),--period $(CLOCK_PERIOD)) $(if $(IO_PCT),--io-fraction $(IO_PCT)))

$(R)/1_synth.v: $(PLATFORM_TCL) $(VERILOG_FILES)
	$(call step,synth,OUT_V=$@ OUT_STAT=$(RPT)/synth_stat.txt yosys -c $(FLOW_DIR)/scripts/synth.tcl)

$(R)/2_floorplan.odb: $(R)/1_synth.v $(SDC)
	$(call step,floorplan,$(OR) $(FLOW_DIR)/scripts/floorplan.tcl)

$(R)/3_place.odb: $(R)/2_floorplan.odb
	$(call step,place,$(OR) $(FLOW_DIR)/scripts/place.tcl)

$(R)/4_cts.odb: $(R)/3_place.odb
	$(call step,cts,$(OR) $(FLOW_DIR)/scripts/cts.tcl)

$(R)/5_grt.odb: $(R)/4_cts.odb
	$(call step,grt,$(OR) $(FLOW_DIR)/scripts/grt.tcl)

$(R)/6_drt.odb: $(R)/5_grt.odb
	$(call step,drt,$(OR) $(FLOW_DIR)/scripts/drt.tcl)

# DEF, Verilog, CDL, SPEF (three corners); tap policy checked on the DEF; the every-cell block
# must use every row cell
$(R)/7_final.odb: $(R)/6_drt.odb
	$(call step,finish,$(OR) $(FLOW_DIR)/scripts/finish.tcl \
	  && $(PY) -m prawl.flow check-taps --def $(R)/$(TOP).def --lef $(LEF) \
	  && if [ "$(CHECK_CELLS)" = 1 ]; then $(PY) -m prawl.flow check-cells --def $(R)/$(TOP).def --lib $(LIB_TT) --lef $(LEF); fi)

# merged GDS (written under a temporary name, renamed when complete)
$(R)/$(TOP).gds: $(R)/7_final.odb
	$(call step,gds,$(PY) $(FLOW_DIR)/scripts/merge_gds.py --def $(R)/$(TOP).def --lef $(TECH_LEF) --lef $(LEF) \
	  --cells $(CELL_GDS_DIR) --map $(LAYER_MAP) --top $(TOP) --out $@)

# sta.json is written whatever the verdict (a failing run keeps its slacks); sta.ok marks a pass
$(RPT)/sta.ok: $(R)/7_final.odb
	$(call step,sta,sta -no_init -no_splash -exit $(FLOW_DIR)/scripts/sta.tcl && touch $@)

$(RPT)/signoff/signoff.json: $(R)/$(TOP).gds
	$(call step,signoff,$(PY) -m prawl.flow signoff --gds $< --cdl $(R)/$(TOP).cdl --top $(TOP) --run-dir $(RPT)/signoff)

synth: $(R)/1_synth.v
floorplan: $(R)/2_floorplan.odb
place: $(R)/3_place.odb
cts: $(R)/4_cts.odb
grt: $(R)/5_grt.odb
drt: $(R)/6_drt.odb
finish: $(R)/7_final.odb
gds: $(R)/$(TOP).gds
sta: $(RPT)/sta.ok
signoff: $(RPT)/signoff/signoff.json

report: $(RPT)/sta.ok $(RPT)/signoff/signoff.json
	@$(PY) -m prawl.flow report --work $(WORK) --name $(TOP)

# OpenROAD-flow-scripts' gcd, run in place from $(FLOW_HOME) (not copied)
FLOW_HOME ?= $(error FLOW_HOME must point at OpenROAD-flow-scripts/flow)
GCD_PERIOD ?= 12
gcd:
	$(MAKE) -f $(FLOW_DIR)/Makefile run VERILOG_FILES=$(FLOW_HOME)/designs/src/gcd/gcd.v TOP=gcd \
	  CLOCK_PORT=clk CLOCK_PERIOD=$(GCD_PERIOD)

clean:
	rm -rf $(WORK)

# flow/parasitics.toml's correlation: per net, the global-route estimate with the plain tech-LEF
# wire RC against the routed block's ss extraction (run after `run`); reports/wire_caps.json
wire-caps: $(R)/5_grt.odb
	$(OR) $(FLOW_DIR)/scripts/wire_caps.tcl > $(LOG)/wire_caps.log
	$(PY) -m prawl.flow wire-caps --table $(RPT)/wire_caps.txt --out $(RPT)/wire_caps.json

print-%:
	@echo '$($*)'


# The tap policy is the kit's latch-up rule: the routed block with every TAP turned into the
# tapless filler of its width must fail LU.d/LU.d1 in the kit DRC, and no other rule (CI runs it
# on the every-cell block: tests/test_flow.py)
notap-drc: $(R)/$(TOP).gds
	$(PY) -m prawl.flow notap --def $(R)/$(TOP).def --lef $(LEF) --out $(WORK)/notap --top $(TOP) -- \
	  $(PY) $(FLOW_DIR)/scripts/merge_gds.py --lef $(TECH_LEF) --lef $(LEF) --cells $(CELL_GDS_DIR) \
	  --map $(LAYER_MAP) --top $(TOP)

# reports/flow.md: the every-cell block and gcd from scratch, numbers in one table
# (gcd runs may stop at STA on a negative slow-corner slack: the note shows where each stopped)
note:
	$(MAKE) -f $(FLOW_DIR)/Makefile run
	-$(MAKE) -f $(FLOW_DIR)/Makefile gcd
	-$(MAKE) -f $(FLOW_DIR)/Makefile gcd GCD_PERIOD=10 WORK=$(ROOT)/build/flow/gcd_10ns
	$(PY) -m prawl.flow note --run "prawl_allcells (20 ns)=$(ROOT)/build/flow/prawl_allcells" \
	  --run "gcd (12 ns)=$(ROOT)/build/flow/gcd" --run "gcd (10 ns)=$(ROOT)/build/flow/gcd_10ns" \
	  --out $(ROOT)/reports/flow.md --command "make -C flow note"
