# Sweeps and tests of the real-number model

PYTHON ?= python3
SIGNOFF ?= signoff
MODEL_CORNERS := tt_1v20_25c ss_1v08_m40c ff_1v32_85c
MODEL_CORNER_LIST := tt_1v20_25c,ss_1v08_m40c,ff_1v32_85c
MODEL_RUNS := build/sweeps/signoff
MODEL_PARAMETERS := $(MODEL_CORNERS:%=$(MODEL_RUNS)/spec/model/%/model_parameters.txt)

.PHONY: sweeps model-test

# Run the model's block runs at each corner, then play the waveform families and sweep the
# peak output with each corner's parameters
# A row that the block runs miss does not stop the sweeps, which write what they find.
sweeps: rtl layout
	-$(SIGNOFF) sim signoff/cruxpulse.toml model --corner $(MODEL_CORNER_LIST) -j 3 --out $(MODEL_RUNS)
	$(PYTHON) -m scripts.sweeps $(MODEL_PARAMETERS) --out doc/model_sweeps.md --run-dir build/sweeps/model

# Tests of the spectrum measurement, the sweeps and the model
model-test:
	$(PYTHON) -m pytest -q tests/test_spectrum.py tests/test_sweeps.py tests/test_model.py
