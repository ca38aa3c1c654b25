drawn envelope DAC staircase, one short transient per mismatch sample

.include $ROOT/circuits/envelope_dac.sp
.include $ROOT/circuits/subdac.sp
.include $ROOT/circuits/polarity_switch.sp
.include $ROOT/circuits/amplitude_dac.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/baseband_filter.sp
.include $ROOT/circuits/mixer.sp
.include $ROOT/circuits/lo_buffer.sp
.include $ROOT/circuits/transformer.sp

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* static controls: awake, polarity 0, both amplitude codes 63, LO static and parked
rpower_down power_down 0 1k
rpolarity polarity 0 1k
rcode code vddd 1k
rlo_enable lo_enable 0 1k
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* reference line from the project's bias and amplitude DACs
* The Q reference loads the bias block's second output as in the macro.
xbias vdd 0 power_down analog_sleep analog_awake ibias_i ibias_q bias
xreference_i vdd 0 ibias_i analog_awake code code code code code code vbp amplitude_dac
xreference_q vdd 0 ibias_q analog_awake code code code code code code vbp_q amplitude_dac

* Segment k is enabled at 3 ns x (k+1), so each of the 12 levels holds for 3 ns, about eight
* time constants of the baseband filter with the mixer parked. The output side of each pair
* turns on 20 ps before the dump side turns off.
vsel_out0 sel_out0_source 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
vsel_dump0 sel_dump0_source 0 pwl(0 0 3.02n 0 3.07n {vdd})
rsel_out0 sel_out0_source sel_out0 100
rsel_dump0 sel_dump0_source sel_dump0 100
vsel_out1 sel_out1_source 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
vsel_dump1 sel_dump1_source 0 pwl(0 0 6.02n 0 6.07n {vdd})
rsel_out1 sel_out1_source sel_out1 100
rsel_dump1 sel_dump1_source sel_dump1 100
vsel_out2 sel_out2_source 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
vsel_dump2 sel_dump2_source 0 pwl(0 0 9.02n 0 9.07n {vdd})
rsel_out2 sel_out2_source sel_out2 100
rsel_dump2 sel_dump2_source sel_dump2 100
vsel_out3 sel_out3_source 0 pwl(0 {vdd} 12n {vdd} 12.05n 0)
vsel_dump3 sel_dump3_source 0 pwl(0 0 12.02n 0 12.07n {vdd})
rsel_out3 sel_out3_source sel_out3 100
rsel_dump3 sel_dump3_source sel_dump3 100
vsel_out4 sel_out4_source 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
vsel_dump4 sel_dump4_source 0 pwl(0 0 15.02n 0 15.07n {vdd})
rsel_out4 sel_out4_source sel_out4 100
rsel_dump4 sel_dump4_source sel_dump4 100
vsel_out5 sel_out5_source 0 pwl(0 {vdd} 18n {vdd} 18.05n 0)
vsel_dump5 sel_dump5_source 0 pwl(0 0 18.02n 0 18.07n {vdd})
rsel_out5 sel_out5_source sel_out5 100
rsel_dump5 sel_dump5_source sel_dump5 100
vsel_out6 sel_out6_source 0 pwl(0 {vdd} 21n {vdd} 21.05n 0)
vsel_dump6 sel_dump6_source 0 pwl(0 0 21.02n 0 21.07n {vdd})
rsel_out6 sel_out6_source sel_out6 100
rsel_dump6 sel_dump6_source sel_dump6 100
vsel_out7 sel_out7_source 0 pwl(0 {vdd} 24n {vdd} 24.05n 0)
vsel_dump7 sel_dump7_source 0 pwl(0 0 24.02n 0 24.07n {vdd})
rsel_out7 sel_out7_source sel_out7 100
rsel_dump7 sel_dump7_source sel_dump7 100
vsel_out8 sel_out8_source 0 pwl(0 {vdd} 27n {vdd} 27.05n 0)
vsel_dump8 sel_dump8_source 0 pwl(0 0 27.02n 0 27.07n {vdd})
rsel_out8 sel_out8_source sel_out8 100
rsel_dump8 sel_dump8_source sel_dump8 100
vsel_out9 sel_out9_source 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
vsel_dump9 sel_dump9_source 0 pwl(0 0 30.02n 0 30.07n {vdd})
rsel_out9 sel_out9_source sel_out9 100
rsel_dump9 sel_dump9_source sel_dump9 100
vsel_out10 sel_out10_source 0 pwl(0 {vdd} 33n {vdd} 33.05n 0)
vsel_dump10 sel_dump10_source 0 pwl(0 0 33.02n 0 33.07n {vdd})
rsel_out10 sel_out10_source sel_out10 100
rsel_dump10 sel_dump10_source sel_dump10 100

* weight levels through 100 ohm
ron on 0 100
roff off vdd 100

* drawn array, raised-cosine weights 9 26 41 53 60 63 60 53 41 26 9 on use{k}_{b} and drop{k}_{b}
xdut vdd 0 analog_awake vbp polarity out filtered bb_p bb_n
+ sel_out0 sel_dump0 sel_out1 sel_dump1 sel_out2 sel_dump2 sel_out3 sel_dump3 sel_out4 sel_dump4 sel_out5 sel_dump5 sel_out6 sel_dump6
+ sel_out7 sel_dump7 sel_out8 sel_dump8 sel_out9 sel_dump9 sel_out10 sel_dump10
+ on off off on off off off on off on on off on off
+ off on off on on off on off on on off off on on
+ on on on on on on on on off off on on on on
+ on off on off on on on off off on off on off on
+ off on on off on off off on off off
+ off on on off on on on off on off off on off on
+ on off on off off on off on off off on on off off
+ off off off off off off off off on on off off off off
+ off on off on off off off on on off on off on off
+ on off off on off on on off on on
+ envelope_dac

* next stage: baseband filter, parked mixer, transformer and 50 ohm
xfilter 0 out filtered baseband_filter
xlo_p vdd 0 lo_p analog_sleep analog_awake lo_enable gate_p lo_buffer
xlo_n vdd 0 lo_n analog_sleep analog_awake lo_enable gate_n lo_buffer
xmixer 0 bb_p bb_n gate_p gate_n primary_p primary_n mixer
xtransformer primary_p primary_n 0 rf_out 0 transformer
rload rf_out 0 50

.tran 0.1n 36n
.save v(out) v(filtered)

.control
run
let reading = v(out) - v(filtered)

* read each level 0.1 ns before the next segment is enabled
meas tran level0 find reading at=2.9n
meas tran level1 find reading at=5.9n
meas tran level2 find reading at=8.9n
meas tran level3 find reading at=11.9n
meas tran level4 find reading at=14.9n
meas tran level5 find reading at=17.9n
meas tran level6 find reading at=20.9n
meas tran level7 find reading at=23.9n
meas tran level8 find reading at=26.9n
meas tran level9 find reading at=29.9n
meas tran level10 find reading at=32.9n
meas tran level11 find reading at=35.9n

* indexed, because compose would merge a negative level into its neighbour's expression
let measured = vector(12)
let measured[0] = level0
let measured[1] = level1
let measured[2] = level2
let measured[3] = level3
let measured[4] = level4
let measured[5] = level5
let measured[6] = level6
let measured[7] = level7
let measured[8] = level8
let measured[9] = level9
let measured[10] = level10
let measured[11] = level11
compose programmed values 0 9 35 76 129 189 252 312 365 406 432 441

* rms error after the best-fit gain, in % of the fitted peak
let gain = mean(measured*programmed)/mean(programmed*programmed)
let residual = measured - gain*programmed
let rms_error_pct = 100*sqrt(mean(residual*residual))/(gain*441)
let offset_pct = 100*measured[0]/(gain*441)
let peak_mv = 1000*measured[11]
echo "peak_mv = $&peak_mv"
echo "offset_pct = $&offset_pct"
echo "rms_error_pct = $&rms_error_pct"
.endc

.end
