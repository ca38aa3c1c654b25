drawn envelope DAC staircase, one operating point per level and mismatch sample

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

* number of enabled segments, swept from 0 to 11; segment k is on above k + 0.5
* A DC sweep starts each level from the last one's solution, so no level falls back to
* gmin stepping, and every draw of the mismatch holds for all 12 levels.
vlevel level 0 0
bsel_out0 sel_out0_source 0 v=v(level) > 0.5 ? 0 : {vdd}
bsel_dump0 sel_dump0_source 0 v=v(level) > 0.5 ? {vdd} : 0
rsel_out0 sel_out0_source sel_out0 100
rsel_dump0 sel_dump0_source sel_dump0 100
bsel_out1 sel_out1_source 0 v=v(level) > 1.5 ? 0 : {vdd}
bsel_dump1 sel_dump1_source 0 v=v(level) > 1.5 ? {vdd} : 0
rsel_out1 sel_out1_source sel_out1 100
rsel_dump1 sel_dump1_source sel_dump1 100
bsel_out2 sel_out2_source 0 v=v(level) > 2.5 ? 0 : {vdd}
bsel_dump2 sel_dump2_source 0 v=v(level) > 2.5 ? {vdd} : 0
rsel_out2 sel_out2_source sel_out2 100
rsel_dump2 sel_dump2_source sel_dump2 100
bsel_out3 sel_out3_source 0 v=v(level) > 3.5 ? 0 : {vdd}
bsel_dump3 sel_dump3_source 0 v=v(level) > 3.5 ? {vdd} : 0
rsel_out3 sel_out3_source sel_out3 100
rsel_dump3 sel_dump3_source sel_dump3 100
bsel_out4 sel_out4_source 0 v=v(level) > 4.5 ? 0 : {vdd}
bsel_dump4 sel_dump4_source 0 v=v(level) > 4.5 ? {vdd} : 0
rsel_out4 sel_out4_source sel_out4 100
rsel_dump4 sel_dump4_source sel_dump4 100
bsel_out5 sel_out5_source 0 v=v(level) > 5.5 ? 0 : {vdd}
bsel_dump5 sel_dump5_source 0 v=v(level) > 5.5 ? {vdd} : 0
rsel_out5 sel_out5_source sel_out5 100
rsel_dump5 sel_dump5_source sel_dump5 100
bsel_out6 sel_out6_source 0 v=v(level) > 6.5 ? 0 : {vdd}
bsel_dump6 sel_dump6_source 0 v=v(level) > 6.5 ? {vdd} : 0
rsel_out6 sel_out6_source sel_out6 100
rsel_dump6 sel_dump6_source sel_dump6 100
bsel_out7 sel_out7_source 0 v=v(level) > 7.5 ? 0 : {vdd}
bsel_dump7 sel_dump7_source 0 v=v(level) > 7.5 ? {vdd} : 0
rsel_out7 sel_out7_source sel_out7 100
rsel_dump7 sel_dump7_source sel_dump7 100
bsel_out8 sel_out8_source 0 v=v(level) > 8.5 ? 0 : {vdd}
bsel_dump8 sel_dump8_source 0 v=v(level) > 8.5 ? {vdd} : 0
rsel_out8 sel_out8_source sel_out8 100
rsel_dump8 sel_dump8_source sel_dump8 100
bsel_out9 sel_out9_source 0 v=v(level) > 9.5 ? 0 : {vdd}
bsel_dump9 sel_dump9_source 0 v=v(level) > 9.5 ? {vdd} : 0
rsel_out9 sel_out9_source sel_out9 100
rsel_dump9 sel_dump9_source sel_dump9 100
bsel_out10 sel_out10_source 0 v=v(level) > 10.5 ? 0 : {vdd}
bsel_dump10 sel_dump10_source 0 v=v(level) > 10.5 ? {vdd} : 0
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

* one operating point per level
.dc vlevel 0 11 1
.save v(out) v(filtered)

.control
run
let measured = v(out) - v(filtered)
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
