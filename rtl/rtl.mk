# Sequencer build and tests

RTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_BUILD := $(RTL_ROOT)/build/rtl
RTL_SOURCES := $(RTL_ROOT)/rtl/sequencer.sv
RTL_TESTS := sequencer_tb reset_tb

IVERILOG ?= /usr/local/bin/iverilog
VVP ?= /usr/local/bin/vvp
NGSPICE ?= ngspice
PYTHON ?= python3

.PHONY: rtl rtl-test logic flow

rtl: $(RTL_BUILD)/cruxpulse_cosim.vvp

# Compile the d_cosim wrapper
$(RTL_BUILD)/cruxpulse_cosim.vvp: $(RTL_ROOT)/rtl/cruxpulse_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s cruxpulse_cosim -o $@ $^

# Compile one testbench
$(RTL_BUILD)/%_tb.vvp: $(RTL_ROOT)/tests/rtl/%_tb.sv $(RTL_SOURCES) $(RTL_ROOT)/tests/rtl/sequencer_ports.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -I $(RTL_ROOT)/tests/rtl -s $*_tb -o $@ $(filter %.sv,$^)

# Run the testbenches and the co-simulation deck
# Each must end with a line "N passed, 0 failed"; a missing line is a failure.
rtl-test: $(RTL_TESTS:%=$(RTL_BUILD)/%.vvp) $(RTL_BUILD)/cruxpulse_cosim.vvp
	@status=0; \
	for test in $(RTL_TESTS); do \
		echo "rtl-test: running $$test"; \
		$(VVP) -n $(RTL_BUILD)/$$test.vvp > $(RTL_BUILD)/$$test.log 2>&1; \
		cat $(RTL_BUILD)/$$test.log; \
		grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/$$test.log || status=1; \
	done; \
	echo "rtl-test: running the co-simulation deck"; \
	cd $(RTL_ROOT) && $(NGSPICE) -b tests/rtl/cosim_smoke.cir > $(RTL_BUILD)/cosim_smoke.log 2>&1 \
		|| status=1; \
	grep -E '^(FAIL|[a-z0-9_]+ = |[0-9]+ passed)' $(RTL_BUILD)/cosim_smoke.log; \
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/cosim_smoke.log || status=1; \
	if [ $$status -ne 0 ]; then echo "rtl-test: FAILED"; else echo "rtl-test: all passed"; fi; \
	exit $$status

# Run the logic bench with the model, and the reset test, as the sign-off does
logic:
	cd $(RTL_ROOT) && $(PYTHON) -m scripts.logic_bench

# Take the sequencer through the kit's stock flow, as the sign-off's flow bench does
flow:
	cd $(RTL_ROOT) && sh flow/run.sh build/flow/run
