whole modulator with its sequencer playing a raised-cosine X then Y pulse pair

.include $ROOT/circuits/envelope_path.sp
.include $ROOT/circuits/modulator_core.sp
.include $ROOT/circuits/modulator.sp

* supplies: the macro on vdd, the sequencer's output buffers on vddd
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* test set: quadrature LO from lo_start, 50 ohm load
* The LO start and the leakage window come from the include, which scripts/host_stimulus.py
* writes with the host sequence.
.include $ROOT/tests/cases/pulse_timeline.inc
.param flo=5.6e9
vip source_ip 0 sin(0 0.4 {flo} {lo_start} 0 0)
vin source_in 0 sin(0 0.4 {flo} {lo_start} 0 180)
vqp source_qp 0 sin(0 0.4 {flo} {lo_start} 0 90)
vqn source_qn 0 sin(0 0.4 {flo} {lo_start} 0 270)
rip source_ip lo_ip 50
rin source_in lo_in 50
rqp source_qp lo_qp 50
rqn source_qn lo_qn 50
rload rf_out 0 50

* 1 GHz clock with 50 ps edges, rising at 0.5 ns past each ns
vclock clock_source 0 pulse(0 {vddd} 0.5n 50p 50p 450p 1n)
aclock [clock_source] [clock] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* host: reset, amplitudes, wake, two waveforms, lo_enable, then trigger X and Y
* Its inputs change at the falling clock edges; the file is written by scripts/host_stimulus.py.
ahost [reset_n trigger select1 select0 sleep load_valid load_address5 load_address4 load_address3 load_address2 load_address1 load_address0 load_data5 load_data4 load_data3 load_data2 load_data1 load_data0] host
.model host d_source(input_file="$ROOT/tests/cases/pulse_host.txt")

* sequencer in Icarus; d_cosim and the bridges default to 1 ns delays, so each is set to 1 ps
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cruxpulse_cosim.vvp"] delay=1p
aseq [load_data5 load_data4 load_data3 load_data2 load_data1 load_data0 load_address5 load_address4 load_address3 load_address2 load_address1 load_address0 load_valid sleep select1 select0 trigger reset_n clock]
+ [
+ d_power_down d_lo_enable d_polarity_q d_polarity_i d_amplitude_q5 d_amplitude_q4 d_amplitude_q3
+ d_amplitude_q2 d_amplitude_q1 d_amplitude_q0 d_amplitude_i5 d_amplitude_i4 d_amplitude_i3
+ d_amplitude_i2 d_amplitude_i1 d_amplitude_i0 d_weight65 d_weight64 d_weight63 d_weight62 d_weight61
+ d_weight60 d_weight59 d_weight58 d_weight57 d_weight56 d_weight55 d_weight54 d_weight53 d_weight52
+ d_weight51 d_weight50 d_weight49 d_weight48 d_weight47 d_weight46 d_weight45 d_weight44 d_weight43
+ d_weight42 d_weight41 d_weight40 d_weight39 d_weight38 d_weight37 d_weight36 d_weight35 d_weight34
+ d_weight33 d_weight32 d_weight31 d_weight30 d_weight29 d_weight28 d_weight27 d_weight26 d_weight25
+ d_weight24 d_weight23 d_weight22 d_weight21 d_weight20 d_weight19 d_weight18 d_weight17 d_weight16
+ d_weight15 d_weight14 d_weight13 d_weight12 d_weight11 d_weight10 d_weight9 d_weight8 d_weight7
+ d_weight6 d_weight5 d_weight4 d_weight3 d_weight2 d_weight1 d_weight0 d_segment_enable_q10
+ d_segment_enable_q9 d_segment_enable_q8 d_segment_enable_q7 d_segment_enable_q6 d_segment_enable_q5
+ d_segment_enable_q4 d_segment_enable_q3 d_segment_enable_q2 d_segment_enable_q1 d_segment_enable_q0
+ d_segment_enable_i10 d_segment_enable_i9 d_segment_enable_i8 d_segment_enable_i7 d_segment_enable_i6
+ d_segment_enable_i5 d_segment_enable_i4 d_segment_enable_i3 d_segment_enable_i2 d_segment_enable_i1
+ d_segment_enable_i0 d_load_error d_trigger_error d_ready d_busy
+ ] sequencer

* segment enables, inverted into the bridge and restored by kit inverters on vddd
.model to_level dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=20p t_fall=20p input_load=1f
abridge_enable [
+ ~d_segment_enable_i0 ~d_segment_enable_i1 ~d_segment_enable_i2 ~d_segment_enable_i3
+ ~d_segment_enable_i4 ~d_segment_enable_i5 ~d_segment_enable_i6 ~d_segment_enable_i7
+ ~d_segment_enable_i8 ~d_segment_enable_i9 ~d_segment_enable_i10 ~d_segment_enable_q0
+ ~d_segment_enable_q1 ~d_segment_enable_q2 ~d_segment_enable_q3 ~d_segment_enable_q4
+ ~d_segment_enable_q5 ~d_segment_enable_q6 ~d_segment_enable_q7 ~d_segment_enable_q8
+ ~d_segment_enable_q9 ~d_segment_enable_q10
+ ] [
+ segment_enable_i0_b segment_enable_i1_b segment_enable_i2_b segment_enable_i3_b
+ segment_enable_i4_b segment_enable_i5_b segment_enable_i6_b segment_enable_i7_b
+ segment_enable_i8_b segment_enable_i9_b segment_enable_i10_b segment_enable_q0_b
+ segment_enable_q1_b segment_enable_q2_b segment_enable_q3_b segment_enable_q4_b
+ segment_enable_q5_b segment_enable_q6_b segment_enable_q7_b segment_enable_q8_b
+ segment_enable_q9_b segment_enable_q10_b
+ ] to_level
xbuffer_segment_enable_i0 segment_enable_i0 segment_enable_i0_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_i1 segment_enable_i1 segment_enable_i1_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_i2 segment_enable_i2 segment_enable_i2_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_i3 segment_enable_i3 segment_enable_i3_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_i4 segment_enable_i4 segment_enable_i4_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_i5 segment_enable_i5 segment_enable_i5_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_i6 segment_enable_i6 segment_enable_i6_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_i7 segment_enable_i7 segment_enable_i7_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_i8 segment_enable_i8 segment_enable_i8_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_i9 segment_enable_i9 segment_enable_i9_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_i10 segment_enable_i10 segment_enable_i10_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q0 segment_enable_q0 segment_enable_q0_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q1 segment_enable_q1 segment_enable_q1_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q2 segment_enable_q2 segment_enable_q2_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q3 segment_enable_q3 segment_enable_q3_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q4 segment_enable_q4 segment_enable_q4_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q5 segment_enable_q5 segment_enable_q5_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q6 segment_enable_q6 segment_enable_q6_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q7 segment_enable_q7 segment_enable_q7_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q8 segment_enable_q8 segment_enable_q8_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q9 segment_enable_q9 segment_enable_q9_b vddd 0 sg13g2_inv_1
xbuffer_segment_enable_q10 segment_enable_q10 segment_enable_q10_b vddd 0 sg13g2_inv_1

* static outputs through 3 kohm, about the kit inverter's output resistance
* These change only between pulses, so a bridge and a resistor stand in for the output
* cells; the 164 devices they save are a tenth of the testbench's evaluation time.
abridge_static [
+ d_weight0 d_weight1 d_weight2 d_weight3 d_weight4 d_weight5 d_weight6 d_weight7 d_weight8
+ d_weight9 d_weight10 d_weight11 d_weight12 d_weight13 d_weight14 d_weight15 d_weight16 d_weight17
+ d_weight18 d_weight19 d_weight20 d_weight21 d_weight22 d_weight23 d_weight24 d_weight25 d_weight26
+ d_weight27 d_weight28 d_weight29 d_weight30 d_weight31 d_weight32 d_weight33 d_weight34 d_weight35
+ d_weight36 d_weight37 d_weight38 d_weight39 d_weight40 d_weight41 d_weight42 d_weight43 d_weight44
+ d_weight45 d_weight46 d_weight47 d_weight48 d_weight49 d_weight50 d_weight51 d_weight52 d_weight53
+ d_weight54 d_weight55 d_weight56 d_weight57 d_weight58 d_weight59 d_weight60 d_weight61 d_weight62
+ d_weight63 d_weight64 d_weight65 d_amplitude_i0 d_amplitude_i1 d_amplitude_i2 d_amplitude_i3
+ d_amplitude_i4 d_amplitude_i5 d_amplitude_q0 d_amplitude_q1 d_amplitude_q2 d_amplitude_q3
+ d_amplitude_q4 d_amplitude_q5 d_polarity_i d_polarity_q d_lo_enable d_power_down
+ ] [
+ weight0_source weight1_source weight2_source weight3_source weight4_source weight5_source
+ weight6_source weight7_source weight8_source weight9_source weight10_source weight11_source
+ weight12_source weight13_source weight14_source weight15_source weight16_source weight17_source
+ weight18_source weight19_source weight20_source weight21_source weight22_source weight23_source
+ weight24_source weight25_source weight26_source weight27_source weight28_source weight29_source
+ weight30_source weight31_source weight32_source weight33_source weight34_source weight35_source
+ weight36_source weight37_source weight38_source weight39_source weight40_source weight41_source
+ weight42_source weight43_source weight44_source weight45_source weight46_source weight47_source
+ weight48_source weight49_source weight50_source weight51_source weight52_source weight53_source
+ weight54_source weight55_source weight56_source weight57_source weight58_source weight59_source
+ weight60_source weight61_source weight62_source weight63_source weight64_source weight65_source
+ amplitude_i0_source amplitude_i1_source amplitude_i2_source amplitude_i3_source
+ amplitude_i4_source amplitude_i5_source amplitude_q0_source amplitude_q1_source
+ amplitude_q2_source amplitude_q3_source amplitude_q4_source amplitude_q5_source polarity_i_source
+ polarity_q_source lo_enable_source power_down_source
+ ] to_level
rsource_weight0 weight0_source weight0 3k
rsource_weight1 weight1_source weight1 3k
rsource_weight2 weight2_source weight2 3k
rsource_weight3 weight3_source weight3 3k
rsource_weight4 weight4_source weight4 3k
rsource_weight5 weight5_source weight5 3k
rsource_weight6 weight6_source weight6 3k
rsource_weight7 weight7_source weight7 3k
rsource_weight8 weight8_source weight8 3k
rsource_weight9 weight9_source weight9 3k
rsource_weight10 weight10_source weight10 3k
rsource_weight11 weight11_source weight11 3k
rsource_weight12 weight12_source weight12 3k
rsource_weight13 weight13_source weight13 3k
rsource_weight14 weight14_source weight14 3k
rsource_weight15 weight15_source weight15 3k
rsource_weight16 weight16_source weight16 3k
rsource_weight17 weight17_source weight17 3k
rsource_weight18 weight18_source weight18 3k
rsource_weight19 weight19_source weight19 3k
rsource_weight20 weight20_source weight20 3k
rsource_weight21 weight21_source weight21 3k
rsource_weight22 weight22_source weight22 3k
rsource_weight23 weight23_source weight23 3k
rsource_weight24 weight24_source weight24 3k
rsource_weight25 weight25_source weight25 3k
rsource_weight26 weight26_source weight26 3k
rsource_weight27 weight27_source weight27 3k
rsource_weight28 weight28_source weight28 3k
rsource_weight29 weight29_source weight29 3k
rsource_weight30 weight30_source weight30 3k
rsource_weight31 weight31_source weight31 3k
rsource_weight32 weight32_source weight32 3k
rsource_weight33 weight33_source weight33 3k
rsource_weight34 weight34_source weight34 3k
rsource_weight35 weight35_source weight35 3k
rsource_weight36 weight36_source weight36 3k
rsource_weight37 weight37_source weight37 3k
rsource_weight38 weight38_source weight38 3k
rsource_weight39 weight39_source weight39 3k
rsource_weight40 weight40_source weight40 3k
rsource_weight41 weight41_source weight41 3k
rsource_weight42 weight42_source weight42 3k
rsource_weight43 weight43_source weight43 3k
rsource_weight44 weight44_source weight44 3k
rsource_weight45 weight45_source weight45 3k
rsource_weight46 weight46_source weight46 3k
rsource_weight47 weight47_source weight47 3k
rsource_weight48 weight48_source weight48 3k
rsource_weight49 weight49_source weight49 3k
rsource_weight50 weight50_source weight50 3k
rsource_weight51 weight51_source weight51 3k
rsource_weight52 weight52_source weight52 3k
rsource_weight53 weight53_source weight53 3k
rsource_weight54 weight54_source weight54 3k
rsource_weight55 weight55_source weight55 3k
rsource_weight56 weight56_source weight56 3k
rsource_weight57 weight57_source weight57 3k
rsource_weight58 weight58_source weight58 3k
rsource_weight59 weight59_source weight59 3k
rsource_weight60 weight60_source weight60 3k
rsource_weight61 weight61_source weight61 3k
rsource_weight62 weight62_source weight62 3k
rsource_weight63 weight63_source weight63 3k
rsource_weight64 weight64_source weight64 3k
rsource_weight65 weight65_source weight65 3k
rsource_amplitude_i0 amplitude_i0_source amplitude_i0 3k
rsource_amplitude_i1 amplitude_i1_source amplitude_i1 3k
rsource_amplitude_i2 amplitude_i2_source amplitude_i2 3k
rsource_amplitude_i3 amplitude_i3_source amplitude_i3 3k
rsource_amplitude_i4 amplitude_i4_source amplitude_i4 3k
rsource_amplitude_i5 amplitude_i5_source amplitude_i5 3k
rsource_amplitude_q0 amplitude_q0_source amplitude_q0 3k
rsource_amplitude_q1 amplitude_q1_source amplitude_q1 3k
rsource_amplitude_q2 amplitude_q2_source amplitude_q2 3k
rsource_amplitude_q3 amplitude_q3_source amplitude_q3 3k
rsource_amplitude_q4 amplitude_q4_source amplitude_q4 3k
rsource_amplitude_q5 amplitude_q5_source amplitude_q5 3k
rsource_polarity_i polarity_i_source polarity_i 3k
rsource_polarity_q polarity_q_source polarity_q 3k
rsource_lo_enable lo_enable_source lo_enable 3k
rsource_power_down power_down_source power_down 3k

* the macro
xdut vdd 0 lo_ip lo_in lo_qp lo_qn rf_out power_down lo_enable polarity_i polarity_q
+ amplitude_i0 amplitude_i1 amplitude_i2 amplitude_i3 amplitude_i4 amplitude_i5 amplitude_q0
+ amplitude_q1 amplitude_q2 amplitude_q3 amplitude_q4 amplitude_q5 segment_enable_i0 segment_enable_i1
+ segment_enable_i2 segment_enable_i3 segment_enable_i4 segment_enable_i5 segment_enable_i6
+ segment_enable_i7 segment_enable_i8 segment_enable_i9 segment_enable_i10 segment_enable_q0
+ segment_enable_q1 segment_enable_q2 segment_enable_q3 segment_enable_q4 segment_enable_q5
+ segment_enable_q6 segment_enable_q7 segment_enable_q8 segment_enable_q9 segment_enable_q10 weight0
+ weight1 weight2 weight3 weight4 weight5 weight6 weight7 weight8 weight9 weight10 weight11 weight12
+ weight13 weight14 weight15 weight16 weight17 weight18 weight19 weight20 weight21 weight22 weight23
+ weight24 weight25 weight26 weight27 weight28 weight29 weight30 weight31 weight32 weight33 weight34
+ weight35 weight36 weight37 weight38 weight39 weight40 weight41 weight42 weight43 weight44 weight45
+ weight46 weight47 weight48 weight49 weight50 weight51 weight52 weight53 weight54 weight55 weight56
+ weight57 weight58 weight59 weight60 weight61 weight62 weight63 weight64 weight65
+ modulator

* Hold the timestep to a 14th of the LO period with trapezoidal integration. Unbounded steps
* rejected over a quarter of the timepoints here, and gear integration at this step read the
* peak 3% low and ran longer.
.option reltol=2e-3 method=trap
.tran {1/(14*flo)} 132n 0 {1/(14*flo)}
.save v(rf_out) v(vdd) i(vdd)

* LO frequency and timeline of this run, for the envelope measurement
.csparam flo={flo}
.csparam lo_start={lo_start}
.csparam leakage_from={leakage_from}
.csparam leakage_to={leakage_to}

.control
* ngspice lowers trtol to 1 in any deck with XSPICE devices
set xtrtol=14
run
* resample the record on the step grid for the envelope script
linearize v(rf_out) v(vdd) i(vdd)
wrdata pulse_record.txt v(rf_out) v(vdd) i(vdd)

* write the run's LO frequency and timeline in full precision beside the record
set numdgt=10
print flo lo_start leakage_from leakage_to > pulse_timeline.txt
.endc

.end
