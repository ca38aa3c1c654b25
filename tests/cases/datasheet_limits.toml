# Made-up corners and rows for the datasheet generator's tests

[[corner]]
name = "tt_1v20_25c"
process = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "ss_1v08_m40c"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_1v32_85c"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "peak_output"
figure = "peak_output.peak_dbm"
min = -40
unit = "dBm"
at = {flo = [4e9, 8e9]}
about = "Peak output at full-scale code into 50 ohms (transistors)"

[[spec]]
name = "wake_up"
figure = "wake_up.wake_ns"
max = 200
unit = "ns"
about = "Wake-up from power-down release (transistors)"

[[spec]]
name = "step_error"
figure = "step_error.rms_error_pct"
max = 2
unit = "%"
samples = 3
about = "Envelope step error under mismatch (transistors)"

[[spec]]
name = "active_power"
figure = "pulse.active_power_mw"
max = 10
unit = "mW"
corners = ["tt_1v20_25c"]
reason = "Typical corner only."
about = "Analog active power (transistors)"

[[spec]]
name = "sideband_density"
figure = "model.rejection_db"
min = 30
unit = "dB"
about = "Output spectral density 250 MHz below the LO, under the peak (model)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "count"
corners = ["tt_1v20_25c"]
reason = "Digital simulation."
about = "Sequencer bench: failed checks"

[[spec]]
name = "logic_reset"
figure = "logic.reset_unknown_outputs"
max = 0
unit = "count"
corners = ["tt_1v20_25c"]
reason = "Digital simulation."
about = "Sequencer reset test: unknown outputs"
