# Sequencer timing constraints

current_design sequencer

# Clock
# The period, the 5% derate and the uncertainty are the specification's and never move.
create_clock -name clock -period 1.0 [get_ports clock]
set_clock_uncertainty -setup 0.05 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Host inputs
# The host drives every input from a register on the falling edge at the
# clock pin, as the user guide asks, so each input changes 0.6 to 0.8 ns
# after the rising edge there. The registers see that edge after the tree's
# insertion delay, which is what leaves the inputs their setup time.
set_input_delay -clock clock -max 0.8 $inputs
set_input_delay -clock clock -min 0.6 $inputs

# Macro outputs
# The segment drivers and the DACs are not clocked and take each output as
# it comes from the registers, so the budget counts from the clock at the
# registers. Every output must settle within 0.7 ns of it, inside the cycle
# that the sequencer means, and may change any time after it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]
set_output_delay {*}$outside -max 0.3 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Reset
# reset_n is asserted asynchronously and released through the synchroniser,
# so its own paths into the registers' reset pins carry no timing.
set_false_path -from [get_ports reset_n]
