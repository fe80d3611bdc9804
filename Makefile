# tinrail build and checks

SHELL      := /bin/bash
BUILD      := build
RTL        := rtl/tinrail_ctrl.sv
COSIM_SO   := $(BUILD)/rtl/tinrail_cosim.so
CORNERS    := ss tt ff

.PHONY: all rtl lint ctrl-bench check sim clean

all: rtl

# Controller as a d_cosim library
# vlnggen names the library after its first .v argument and must run in a folder of its own.
rtl: $(COSIM_SO)

$(COSIM_SO): rtl/tinrail_cosim.v $(RTL)
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cp rtl/tinrail_cosim.v $(RTL) $(BUILD)/rtl/
	cd $(BUILD)/rtl && ngspice vlnggen tinrail_cosim.v tinrail_ctrl.sv > vlnggen.log 2>&1 || (tail -20 vlnggen.log; exit 1)
	test -f $@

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
	done; exit $$status

clean:
	rm -rf $(BUILD)
