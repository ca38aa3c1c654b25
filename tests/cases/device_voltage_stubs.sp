* Stand-in cells for the device_voltage testbench's own test
* Every net that the testbench reads is tied to vss through 1 kohm, so it exists and
* reads 0 V unless a case drives it. Each case sets awake_asleep, awake_awake and
* primary_awake: analog_awake before 5 ns and from 40 to 50 ns, analog_awake
* between 5 and 40 ns and after 50 ns, and primary_p between 5 and 40 ns.
* driver_n copies three times the chain's LO, so it reaches 1.2 V in every chain.

.subckt sg13g2_buf_1 x a vdd vss
rx x vss 1k
.ends sg13g2_buf_1

.subckt bias vdd vss power_down analog_sleep analog_awake ibias_i ibias_q
bawake analog_awake vss v = (time < 5n || (time > 40n && time < 50n)) ? awake_asleep : awake_awake
rsleep analog_sleep vss 1k
.ends bias

.subckt lo_buffer vdd vss lo analog_sleep analog_awake lo_enable gate
rgate gate vss 1k
rstage stage vss 1k
xchain vss lo lo_chain
.ends lo_buffer

.subckt lo_chain vss lo
rbias_n bias_n vss 1k
rbias_p bias_p vss 1k
rtrip trip vss 1k
rbias_foot bias_foot vss 1k
rbias_p_switch bias_p_switch vss 1k
rinput_foot input_foot vss 1k
rinput_n input_n vss 1k
rinput_p input_p vss 1k
rparked parked vss 1k
renable_stack enable_stack vss 1k
rrunning running vss 1k
rfeed_top feed_top vss 1k
rsleep_top sleep_top vss 1k
rinput_fb_near input_fb_near vss 1k
rinput_fb_far input_fb_far vss 1k
rdriver_bias driver_bias vss 1k
edriver_n driver_n vss lo vss 3
rdriver_p driver_p vss 1k
rdriver_foot driver_foot vss 1k
.ends lo_chain

.subckt baseband_filter vss in out
rin in vss 1k
rout out vss 1k
.ends baseband_filter

.subckt polarity_switch vdd vss analog_awake polarity in bb_p bb_n
rp bb_p vss 1k
rn bb_n vss 1k
.ends polarity_switch

.subckt mixer vss in_p in_n gate_p gate_n out_p out_n
rin_p in_p vss 1k
.ends mixer

.subckt transformer prim_p prim_n centre rf_out vss
bprimary prim_p vss v = (time > 5n && time < 40n) ? primary_awake : 0
rprim_n prim_n vss 1k
.ends transformer
