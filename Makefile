# tinrail build and checks

SHELL      := /bin/bash
BUILD      := build
RTL        := rtl/ctrl_pkg.sv rtl/ctrl_loop.sv rtl/ctrl_burst.sv rtl/tinrail_ctrl.sv
COSIM_SO   := $(BUILD)/rtl/tinrail_cosim.so
CORNERS    := ss tt ff
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS       ?= $(shell nproc)
PYTHON     ?= python3
PYTHON_EXE ?= python3
VENV       := $(BUILD)/venv

.PHONY: model-bench datasheet-plots all layout layout-png rtl netlists netlists-check lint ctrl-bench ctrl-bugs test-measure signoff pending cost-table check sim sim-transistor model-params model-sweeps sweep-load sweep-vin sweep-amplitude sweep-frequency sweep-burst logic-bench sim-cost ripple-nlsc ripple-mismatch fall-tt crossings crossings-table clean

all: rtl netlists-check

# Controller as a d_cosim library
# vlnggen names the library after its first .v argument and must run in a folder of its own.
rtl: $(COSIM_SO)

$(COSIM_SO): rtl/tinrail_cosim.v $(RTL)
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cp rtl/tinrail_cosim.v $(RTL) $(BUILD)/rtl/
	cd $(BUILD)/rtl && ngspice vlnggen tinrail_cosim.v $(notdir $(RTL)) > vlnggen.log 2>&1 || (tail -20 vlnggen.log; exit 1)
	test -f $@

# Switch array layout: the kit's Magic device generators placed and wired by
# layout/sw_array.tcl, written as GDS for signoff/sw_array.toml
PDK_ROOT   ?= /opt/pdk
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/sw_array.gds

$(BUILD)/layout/sw_array.gds: layout/sw_array.tcl
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sw_array.tcl > magic.log 2>&1 \
	  || (tail -20 magic.log; exit 1)
	grep -q '^magic drc count: 0$$' $(BUILD)/layout/magic.log || (grep 'drc count' $(BUILD)/layout/magic.log; exit 1)
	test -f $@

# Picture of the array for the datasheet, with KLayout's Python module
layout-png: $(BUILD)/layout/sw_array.gds
	$(PYTHON_EXE) layout/render.py $< doc/sw_array_layout.png

# Generated netlists: the array's 128 units and the top level's control lines
netlists:
	$(PYTHON) circuits/gen_sw_array.py
	$(PYTHON) circuits/gen_tinrail.py

# Regenerate into a scratch folder and compare with the committed netlists
netlists-check:
	@mkdir -p $(BUILD)/netlists
	@$(PYTHON) circuits/gen_sw_array.py --out $(BUILD)/netlists/sw_array.sp
	@$(PYTHON) circuits/gen_tinrail.py --out $(BUILD)/netlists/tinrail.sp
	@for file in sw_array tinrail; do \
	  cmp -s $(BUILD)/netlists/$$file.sp circuits/$$file.sp \
	    || { echo "circuits/$$file.sp differs from its generator's output: run make netlists"; exit 1; }; \
	done
	@echo "generated netlists match their generators"

lint:
	verilator --lint-only -Wall rtl/tinrail_cosim.v $(RTL)

# Controller against the behavioural plant at each corner
$(BUILD)/tb/ctrl_tb.vvp: $(RTL) tb/ctrl_tb.sv
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -o $@ $(RTL) tb/ctrl_tb.sv

ctrl-bench: $(BUILD)/tb/ctrl_tb.vvp
	@status=0; for corner in $(CORNERS); do \
	  echo "== controller bench, $$corner plant"; \
	  vvp -n $< +corner=$$corner | tee $(BUILD)/tb/ctrl_$$corner.log || status=1; \
	  grep -q '^[0-9]* passed, 0 failed' $(BUILD)/tb/ctrl_$$corner.log || status=1; \
	done; exit $$status

# Planted controller bugs, each applied to a copy in build/: its named check must fail
ctrl-bugs:
	tests/cases/ctrl_bugs/run.sh $(BUILD)

# Tests of the bench measurements, the model bench's and the logic bench's parsing
test-measure:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# The whole sign-off on every configuration, with its wall and CPU time
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  TIMEFORMAT="signoff run $$config: wall %R s, CPU %U s user + %S s system"; \
	  time signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# Simulated time and CPU time of each top-level deck at each corner in the last whole
# `signoff run signoff/tinrail.toml`, from ngspice's own accounting in each run's log
TOP_DECKS := ripple dropout loadstep regulation startup iq
cost-table:
	@echo "== top-level simulation cost"
	@$(PYTHON) benches/sim_cost.py --table $(foreach deck,$(TOP_DECKS),$(wildcard $(BUILD)/signoff/tinrail/spec/$(deck)/*/run.log))

check: all lint ctrl-bench ctrl-bugs logic-bench test-measure signoff cost-table pending

# Ripple at tt with a plot of VOUT and LOCK
$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib

# The real-number model (Icarus) with the parameters of one corner, from model/params/
MODEL_CORNER ?= tt
MODEL_SRC    := model/tinrail_model.sv model/model_tb.sv
MODEL_VVP    := $(BUILD)/model/model_$(MODEL_CORNER).vvp

$(MODEL_VVP): $(RTL) $(MODEL_SRC) model/params/$(MODEL_CORNER)/tinrail_params.svh
	mkdir -p $(BUILD)/model
	iverilog -g2012 -I model/params/$(MODEL_CORNER) -o $@ $(RTL) $(MODEL_SRC) 2> $(BUILD)/model/iverilog.log \
	  || (grep -v 'sorry: constant selects' $(BUILD)/model/iverilog.log; exit 1)

# The model at the ripple condition, burst mode on, in seconds: the ripple figure as
# benches/measure.py takes it, and a plot of VOUT and LOCK
sim: $(MODEL_VVP) $(VENV)/bin/python
	vvp -n $(MODEL_VVP) +waves=$(BUILD)/model/sim_$(MODEL_CORNER).txt | grep -v '^model/'
	$(PYTHON) benches/measure.py ripple $(BUILD)/model/sim_$(MODEL_CORNER).txt
	$(VENV)/bin/python benches/plot_ripple.py $(BUILD)/model/sim_$(MODEL_CORNER).txt $(BUILD)/model/ripple_model_$(MODEL_CORNER).png \
	  "ripple condition, $(MODEL_CORNER), real-number model (make sim)"

# The transistors' ripple deck at tt, and doc/ripple_tt.png of VOUT and LOCK (about 36 CPU-min)
sim-transistor: rtl $(VENV)/bin/python
	signoff sim signoff/tinrail.toml ripple --corner tt
	$(VENV)/bin/python benches/plot_ripple.py $(BUILD)/signoff/tinrail.sim.ripple/spec/ripple/tt_*/waves.txt doc/ripple_tt.png "ripple condition, tt, schematic (make sim-transistor)"

# The model's parameter files from the block runs at each corner (bench model_params)
MODEL_CORNERS := tt slow fast
model-params:
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim benches/model.toml model_params --corner $$corner --samples 0 -j 2 --out $(BUILD)/model_params/$$corner || exit 1; \
	  mkdir -p model/params/$$corner; \
	  cp $(BUILD)/model_params/$$corner/spec/model_params/$$corner/params/tinrail_params.svh model/params/$$corner/ || exit 1; \
	done

# The model bench at every corner: block runs, the model and the transistors' ripple
# deck, and rows model_ripple and model_toggles (about 2 CPU-h, outside CI)
model-bench: rtl
	signoff sim benches/model.toml model -j 3 --out $(BUILD)/model_bench

# The model over one condition at a time, the others at the ripple condition; a table each
SWEEP := $(PYTHON) model/sweep.py $(MODEL_VVP)
sweep-load: $(MODEL_VVP)
	$(SWEEP) $(BUILD)/model/sweep_load.md iload 0.2e-3 0.5e-3 1e-3 2e-3 5e-3 10e-3
sweep-vin: $(MODEL_VVP)
	$(SWEEP) $(BUILD)/model/sweep_vin.md vin 1.0 1.1 1.2 1.3
sweep-amplitude: $(MODEL_VVP)
	$(SWEEP) $(BUILD)/model/sweep_amplitude.md ripple_pp 0.02 0.035 0.05 0.065 0.08
sweep-frequency: $(MODEL_VVP)
	$(SWEEP) $(BUILD)/model/sweep_frequency.md ripple_hz 0.3e6 0.5e6 1e6 2e6 3e6
sweep-burst: $(MODEL_VVP)
	$(SWEEP) $(BUILD)/model/sweep_burst.md burst 1 0
model-sweeps: sweep-load sweep-vin sweep-amplitude sweep-frequency sweep-burst

# The controller's self-checking bench around the model: every failed check is printed and
# counted; a failed check not listed in tests/cases/logic_known_misses.txt fails the target
logic-bench:
	@mkdir -p $(BUILD)/logic
	@benches/logic_bench.sh $(BUILD)/logic | tee $(BUILD)/logic/summary.txt; test $${PIPESTATUS[0]} -eq 0
	@grep -q '^unlisted_failures = 0$$' $(BUILD)/logic/summary.txt || { echo "a failed check is not listed"; exit 1; }

# The datasheet's main curves from the run folders of the last whole `signoff run`
# (make signoff), or of another run's folder: make datasheet-plots DS_SPEC=... DS_LABEL=...
DS_SPEC  ?= $(BUILD)/signoff/tinrail/spec
DS_LABEL ?= schematic, signoff run at $(shell git rev-parse --short HEAD)
datasheet-plots: $(VENV)/bin/python
	$(VENV)/bin/python benches/plot_datasheet.py $(DS_SPEC) doc "$(DS_LABEL)"

# Ripple with BURST_EN = 0 at every corner, beside the burst-mode figures of CI: what NLSC buys
ripple-nlsc: rtl
	signoff sim signoff/tinrail.toml ripple --at burst=0

# Ripple condition with mismatch: 5 fixed seeds at tt and at fast, beside one run without
ripple-mismatch: rtl
	signoff sim signoff/tinrail.toml ripple --corner tt,fast --samples 5 --at vdd=1.1 --at iload=2e-3

# Locked 6 to 0.2 mA load fall at tt on transistors
fall-tt: rtl
	signoff sim signoff/tinrail.toml fall --corner tt

# CPU seconds per simulated microsecond of the ripple deck at tt, from ngspice's own accounting
sim-cost: rtl
	signoff sim signoff/tinrail.toml sim_cost --corner tt
	$(PYTHON) benches/sim_cost.py $(BUILD)/signoff/tinrail.sim.sim_cost/spec/sim_cost/tt*/run.log

# Each block's bench once at each crossing of the locked corners, outside CI, and
# their table. benches/crossings.toml is signoff/tinrail.toml with the two
# passives corners that the locked file lacks (tt transistors, bcs or wcs
# passives); every crossing sets temp and vdd, and vdig for the benches that
# use it, so that each bench runs once there; --samples 0 leaves mismatch out.
# cmp_probe (in benches/crossings.toml alone) reads the window comparator's
# preamplifier gain and its decisions over a VOUT staircase; no row judges it.
# The ladder has no VDIG pin and its deck no {vdig}, so it runs in a call of
# its own without vdig. Runs and logs go to build/crossings/CROSSING/.
CROSS_CONFIG     := benches/crossings.toml
CROSS_VDIG       := cmp array por level_up cmp_probe
CROSS_VIN        := ladder
CROSS_BENCHES    := $(CROSS_VDIG) $(CROSS_VIN)
CROSS_JOBS       ?= 2
CROSSINGS        := ss125 ff125_095 ff125_132 tt_bcs tt_wcs tt_095_132 tt_132_108
CROSS_ss125      := --corner slow --at temp=125 --at vdd=0.95
CROSS_ff125_095  := --corner fast --at temp=125 --at vdd=0.95
CROSS_ff125_132  := --corner fast --at temp=125 --at vdd=1.32
CROSS_tt_bcs     := --corner tt_bcs --at temp=25 --at vdd=1.1
CROSS_tt_wcs     := --corner tt_wcs --at temp=25 --at vdd=1.1
CROSS_tt_095_132 := --corner tt --at temp=25 --at vdd=0.95
CROSS_tt_132_108 := --corner tt --at temp=25 --at vdd=1.32
VDIG_ss125       := 1.08
VDIG_ff125_095   := 1.32
VDIG_ff125_132   := 1.32
VDIG_tt_bcs      := 1.2
VDIG_tt_wcs      := 1.2
VDIG_tt_095_132  := 1.32
VDIG_tt_132_108  := 1.08

# one signoff sim call: crossing, folder, benches, settings
define cross_sim
echo "== crossing $(1): signoff sim $(CROSS_CONFIG) $(3) $(4) --samples 0"; \
signoff sim $(CROSS_CONFIG) $(3) $(4) --samples 0 -j $(CROSS_JOBS) \
  --out $(BUILD)/crossings/$(1)/$(2) 2>&1 | tee $(BUILD)/crossings/$(1)/$(2).log; \
echo "signoff sim exit status $${PIPESTATUS[0]}" | tee -a $(BUILD)/crossings/$(1)/$(2).log;
endef

crossings:
	signoff validate $(CROSS_CONFIG)
	rm -rf $(BUILD)/crossings && mkdir -p $(foreach c,$(CROSSINGS),$(BUILD)/crossings/$(c))
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- circuits benches signoff || echo ', with uncommitted changes')" \
	  > $(BUILD)/crossings/commit.txt
	date -u +%Y-%m-%d > $(BUILD)/crossings/date.txt
	@$(foreach c,$(CROSSINGS),\
	  $(call cross_sim,$(c),vdig,$(CROSS_VDIG),$(CROSS_$(c)) --at vdig=$(VDIG_$(c))) \
	  $(call cross_sim,$(c),vin,$(CROSS_VIN),$(CROSS_$(c))))
	$(MAKE) crossings-table

# The table of the last `make crossings`, from its runs' logs and the commit and
# date that it recorded when it started
crossings-table:
	$(PYTHON) benches/crossings.py --config $(CROSS_CONFIG) --benches "$(CROSS_BENCHES)" \
	  --commit "$$(cat $(BUILD)/crossings/commit.txt)" --date "$$(cat $(BUILD)/crossings/date.txt)" --command "make crossings" \
	  $(foreach c,$(CROSSINGS),$(BUILD)/crossings/$(c)) > $(BUILD)/crossings/crossings.md
	cp $(BUILD)/crossings/crossings.md doc/crossings.md
	@echo "wrote doc/crossings.md"

clean:
	rm -rf $(BUILD)
