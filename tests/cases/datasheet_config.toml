# Made-up project configuration for the datasheet generator's tests

include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "wake_up"
deck = "benches/wake_up.sp"

[[bench]]
name = "model"
command = "python3 -m scripts.model_bench"
cell = ["envelope_dac"]

[[bench]]
name = "logic"
command = "python3 -m scripts.logic_bench"
no_corners = "A made-up logic bench."

[[spec]]
name = "baseband_pole"
figure = "model.filter_pole_ghz"
min = 0.3
max = 0.7
unit = "GHz"
about = "Baseband pole with the mixer parked, project row"
