# Made-up configuration for the phase mismatch report tests

[[spec]]
name = "phase_error_mismatch"
figure = "phase_error.max_error_deg"
max = 5
unit = "deg"
samples = 30
at = {flo = 8e9}
corners = ["tt_1v20_25c", "ss_1v08_m40c"]
