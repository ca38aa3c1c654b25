drawn envelope DAC staircase, one operating point per level

.include $ROOT/circuits/envelope_dac.sp
.include $ROOT/circuits/subdac.sp
.include $ROOT/circuits/polarity_switch.sp
.include $ROOT/circuits/amplitude_dac.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/baseband_filter.sp
.include $ROOT/circuits/mixer.sp
.include $ROOT/circuits/lo_buffer.sp
.include $ROOT/circuits/transformer.sp

.param level=0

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

* segments 0 to level-1 enabled, through 100 ohm
vsel_out0 sel_out0_source 0 {level > 0 ? 0 : vdd}
vsel_dump0 sel_dump0_source 0 {level > 0 ? vdd : 0}
rsel_out0 sel_out0_source sel_out0 100
rsel_dump0 sel_dump0_source sel_dump0 100
vsel_out1 sel_out1_source 0 {level > 1 ? 0 : vdd}
vsel_dump1 sel_dump1_source 0 {level > 1 ? vdd : 0}
rsel_out1 sel_out1_source sel_out1 100
rsel_dump1 sel_dump1_source sel_dump1 100
vsel_out2 sel_out2_source 0 {level > 2 ? 0 : vdd}
vsel_dump2 sel_dump2_source 0 {level > 2 ? vdd : 0}
rsel_out2 sel_out2_source sel_out2 100
rsel_dump2 sel_dump2_source sel_dump2 100
vsel_out3 sel_out3_source 0 {level > 3 ? 0 : vdd}
vsel_dump3 sel_dump3_source 0 {level > 3 ? vdd : 0}
rsel_out3 sel_out3_source sel_out3 100
rsel_dump3 sel_dump3_source sel_dump3 100
vsel_out4 sel_out4_source 0 {level > 4 ? 0 : vdd}
vsel_dump4 sel_dump4_source 0 {level > 4 ? vdd : 0}
rsel_out4 sel_out4_source sel_out4 100
rsel_dump4 sel_dump4_source sel_dump4 100
vsel_out5 sel_out5_source 0 {level > 5 ? 0 : vdd}
vsel_dump5 sel_dump5_source 0 {level > 5 ? vdd : 0}
rsel_out5 sel_out5_source sel_out5 100
rsel_dump5 sel_dump5_source sel_dump5 100
vsel_out6 sel_out6_source 0 {level > 6 ? 0 : vdd}
vsel_dump6 sel_dump6_source 0 {level > 6 ? vdd : 0}
rsel_out6 sel_out6_source sel_out6 100
rsel_dump6 sel_dump6_source sel_dump6 100
vsel_out7 sel_out7_source 0 {level > 7 ? 0 : vdd}
vsel_dump7 sel_dump7_source 0 {level > 7 ? vdd : 0}
rsel_out7 sel_out7_source sel_out7 100
rsel_dump7 sel_dump7_source sel_dump7 100
vsel_out8 sel_out8_source 0 {level > 8 ? 0 : vdd}
vsel_dump8 sel_dump8_source 0 {level > 8 ? vdd : 0}
rsel_out8 sel_out8_source sel_out8 100
rsel_dump8 sel_dump8_source sel_dump8 100
vsel_out9 sel_out9_source 0 {level > 9 ? 0 : vdd}
vsel_dump9 sel_dump9_source 0 {level > 9 ? vdd : 0}
rsel_out9 sel_out9_source sel_out9 100
rsel_dump9 sel_dump9_source sel_dump9 100
vsel_out10 sel_out10_source 0 {level > 10 ? 0 : vdd}
vsel_dump10 sel_dump10_source 0 {level > 10 ? vdd : 0}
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

.control
* read the drop across the filter resistor at each level
alterparam level = 0
reset
op
let reading = v(out) - v(filtered)
set level0 = $&reading
alterparam level = 1
reset
op
let reading = v(out) - v(filtered)
set level1 = $&reading
alterparam level = 2
reset
op
let reading = v(out) - v(filtered)
set level2 = $&reading
alterparam level = 3
reset
op
let reading = v(out) - v(filtered)
set level3 = $&reading
alterparam level = 4
reset
op
let reading = v(out) - v(filtered)
set level4 = $&reading
alterparam level = 5
reset
op
let reading = v(out) - v(filtered)
set level5 = $&reading
alterparam level = 6
reset
op
let reading = v(out) - v(filtered)
set level6 = $&reading
alterparam level = 7
reset
op
let reading = v(out) - v(filtered)
set level7 = $&reading
alterparam level = 8
reset
op
let reading = v(out) - v(filtered)
set level8 = $&reading
alterparam level = 9
reset
op
let reading = v(out) - v(filtered)
set level9 = $&reading
alterparam level = 10
reset
op
let reading = v(out) - v(filtered)
set level10 = $&reading
alterparam level = 11
reset
op
let reading = v(out) - v(filtered)
set level11 = $&reading

* indexed, because compose would merge a negative level into its neighbour's expression
let measured = vector(12)
let measured[0] = $level0
let measured[1] = $level1
let measured[2] = $level2
let measured[3] = $level3
let measured[4] = $level4
let measured[5] = $level5
let measured[6] = $level6
let measured[7] = $level7
let measured[8] = $level8
let measured[9] = $level9
let measured[10] = $level10
let measured[11] = $level11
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
