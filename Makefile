# cruxpulse build, main run and tests

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cruxpulse.toml
PULSE_DIR := build/signoff/cruxpulse.sim.pulse/spec/pulse/tt_1v20_25c

include rtl/rtl.mk

.PHONY: all pulse test test-python signoff stimulus-check layout

all: rtl

# Play the raised-cosine pair on the whole circuit at typical and plot it
pulse: rtl
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt_1v20_25c
	$(PYTHON) -m scripts.plot_pulse $(PULSE_DIR)/pulse_record.txt build/pulse.png \
		--flo 5.6e9 --lo-start 185e-9 --leakage 190e-9 196e-9 \
		--title "pulse testbench, tt_1v20_25c, 5.6 GHz LO, schematic"

# Draw the I-path envelope DAC and extract it with parallel devices merged
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/envelope_dac.tcl > draw.log 2>&1
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/extract.tcl > extract.log 2>&1
	@grep -c "^X" build/layout/envelope_dac.spice | sed 's/^/layout: devices in the merged extraction: /'

# Project tests, then the whole sign-off and the pending list
test: rtl rtl-test test-python stimulus-check signoff

test-python:
	$(PYTHON) -m pytest -q tests

stimulus-check:
	@echo "stimulus-check: regenerating the pulse testbench's host sequence"
	@mkdir -p build
	$(PYTHON) scripts/host_stimulus.py build/pulse_host.txt
	cmp build/pulse_host.txt tests/cases/pulse_host.txt

signoff: rtl
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml|signoff/_*) continue ;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
