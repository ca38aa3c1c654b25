# Sweeps and tests of the real-number model

PYTHON ?= python3
MODEL_CORNERS := tt_1v20_25c ss_1v08_m40c ff_1v32_85c
MODEL_PARAMETERS := $(MODEL_CORNERS:%=build/signoff/cruxpulse.sim.model/spec/model/%/model_parameters.txt)

.PHONY: sweeps model-test

# Play the waveform families and sweep the peak output at each corner's parameters
# The parameter files come from the model bench's run folders, so run that bench first.
sweeps:
	$(PYTHON) -m scripts.sweeps $(MODEL_PARAMETERS) --out doc/model_sweeps.md --run-dir build/sweeps

# Tests of the spectrum measurement, the sweeps and the model
model-test:
	$(PYTHON) -m pytest -q tests/test_spectrum.py tests/test_sweeps.py tests/test_model.py
