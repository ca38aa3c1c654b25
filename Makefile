# cruxpulse build, main run and tests

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cruxpulse.toml
PULSE_DIR := build/signoff/cruxpulse.sim.pulse/spec/pulse/tt_1v20_25c

include rtl/rtl.mk
include model/model.mk

.PHONY: all pulse test test-python signoff stimulus-check layout crossed phase-mismatch

all: rtl

# Play the raised-cosine pair on the whole circuit at typical and plot it
pulse: rtl layout
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt_1v20_25c
	$(PYTHON) -m scripts.plot_pulse $(PULSE_DIR)/pulse_record.txt build/pulse.png \
		--title "pulse testbench, tt_1v20_25c, extracted array"

# Draw the I-path envelope DAC and extract it with parallel devices merged
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/envelope_dac.spice

build/layout/envelope_dac.spice: layout/envelope_dac.tcl layout/extract.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/envelope_dac.tcl > draw.log 2>&1
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/extract.tcl > extract.log 2>&1
	@grep -c "^X" build/layout/envelope_dac.spice | sed 's/^/layout: devices in the merged extraction: /'

# Project tests, then the whole sign-off and the pending list
test: rtl rtl-test test-python stimulus-check signoff

test-python:
	$(PYTHON) -m pytest -q tests

stimulus-check:
	@echo "stimulus-check: regenerating the pulse testbench's host sequence and timeline"
	@mkdir -p build
	$(PYTHON) scripts/host_stimulus.py build/pulse_host.txt build/pulse_timeline.inc
	cmp build/pulse_host.txt tests/cases/pulse_host.txt
	cmp build/pulse_timeline.inc tests/cases/pulse_timeline.inc

signoff: rtl layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml|signoff/_*) continue ;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run each block's shortest testbench once at the crossed corners, outside CI
# The testbenches with an LO run at 8 GHz, the band edge where the LO chain is weakest.
CROSSED_CORNERS := ss_1v08_85c,ff_1v32_m40c,ff_1v08_85c,ss_1v32_m40c,ss_1v08_m40c_passives_fast,ff_1v32_85c_passives_slow,ff_1v32_85c_vddd_1v08,ss_1v08_m40c_vddd_1v32
JOBS ?= 3
crossed: rtl layout
	-$(SIGNOFF) sim corners/crossed.toml bias_startup wake_up lo_stability sleep_current --corner $(CROSSED_CORNERS) -j $(JOBS) --out build/crossed_static
	-$(SIGNOFF) sim corners/crossed.toml peak_output lo_startup device_voltage --corner $(CROSSED_CORNERS) --at flo=8e9 -j $(JOBS) --out build/crossed_lo
	$(PYTHON) scripts/crossed_report.py "make crossed" build/crossed_static build/crossed_lo > doc/crossed_corners.md

# Carrier phase error at 8 GHz under mismatch, 30 samples at typical and slow-cold, outside CI
# signoff exits non-zero when a sample misses the limit, so its status is ignored here and
# the report script fails instead when a sample is missing or unreadable.
PHASE_CONFIG := signoff/_phase_mismatch.toml
PHASE_DIR := build/phase_mismatch
phase-mismatch: layout
	-$(SIGNOFF) sim $(PHASE_CONFIG) phase_error --corner tt_1v20_25c,ss_1v08_m40c --at flo=8e9 -j $(JOBS) --out $(PHASE_DIR)
	$(PYTHON) -m scripts.phase_mismatch $(PHASE_CONFIG) $(PHASE_DIR) doc/phase_mismatch.md
