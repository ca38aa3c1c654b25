carrier phase error over polarity states and I:Q ratios

.include $ROOT/circuits/envelope_path.sp
.include $ROOT/circuits/modulator_core.sp
.include $ROOT/benches/fixtures.inc

* supplies and test set
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xlo lo_ip lo_in lo_qp lo_qn 0 quadrature_lo start=0
rload rf_out 0 50
vflo flo_value 0 {flo}

* static controls through 1 kohm: awake, both codes 63, weights 63
rpower_down power_down 0 1k
rcode code vddd 1k
ruse use 0 100
rdrop drop vdd 100

* LO parked for the operating point, then switching from 2 ns
vlo_enable lo_enable_source 0 pwl(0 0 2n 0 2.05n {vddd})
rlo_enable lo_enable_source lo_enable 1k

* Nine 5 ns states from 14 ns, 12 ns after the LO starts switching, which clears the
* LO chain's start-up at every corner: zero code, I+, I-, Q+, Q-, then I+Q+, I+Q-, I-Q+, I-Q-.
* Segments are disabled before a polarity change and enabled 1 ns into each state,
* as the sequencer does between pulses.
von_i on_i_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 24n 0 24.05n {vdd} 25n {vdd}
+ 25.05n 0 29n 0 29.05n {vdd} 40n {vdd} 40.05n 0 44n 0
+ 44.05n {vdd} 45n {vdd} 45.05n 0 49n 0 49.05n {vdd} 50n {vdd}
+ 50.05n 0 54n 0 54.05n {vdd} 55n {vdd} 55.05n 0)
voff_i off_i_source 0 pwl(0 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 25n 0
+ 25.05n {vdd} 29n {vdd} 29.05n 0 40n 0 40.05n {vdd} 44n {vdd}
+ 44.05n 0 45n 0 45.05n {vdd} 49n {vdd} 49.05n 0 50n 0
+ 50.05n {vdd} 54n {vdd} 54.05n 0 55n 0 55.05n {vdd})
von_q on_q_source 0 pwl(0 {vdd} 30n {vdd} 30.05n 0 34n 0 34.05n {vdd} 35n {vdd}
+ 35.05n 0 39n 0 39.05n {vdd} 40n {vdd} 40.05n 0 44n 0
+ 44.05n {vdd} 45n {vdd} 45.05n 0 49n 0 49.05n {vdd} 50n {vdd}
+ 50.05n 0 54n 0 54.05n {vdd} 55n {vdd} 55.05n 0)
voff_q off_q_source 0 pwl(0 0 30n 0 30.05n {vdd} 34n {vdd} 34.05n 0 35n 0
+ 35.05n {vdd} 39n {vdd} 39.05n 0 40n 0 40.05n {vdd} 44n {vdd}
+ 44.05n 0 45n 0 45.05n {vdd} 49n {vdd} 49.05n 0 50n 0
+ 50.05n {vdd} 54n {vdd} 54.05n 0 55n 0 55.05n {vdd})
vpolarity_i polarity_i_source 0 pwl(0 0 24.5n 0 24.55n {vddd} 29.5n {vddd} 29.55n 0 49.5n 0
+ 49.55n {vddd})
vpolarity_q polarity_q_source 0 pwl(0 0 34.5n 0 34.55n {vddd} 39.5n {vddd} 39.55n 0 44.5n 0
+ 44.55n {vddd} 49.5n {vddd} 49.55n 0 54.5n 0 54.55n {vddd})
ron_i on_i_source on_i 100
roff_i off_i_source off_i 100
ron_q on_q_source on_q 100
roff_q off_q_source off_q 100
rpolarity_i polarity_i_source polarity_i 1k
rpolarity_q polarity_q_source polarity_q 1k

xdut vdd 0 lo_ip lo_in lo_qp lo_qn rf_out power_down lo_enable polarity_i polarity_q
+ code code code code code code code code code code code code
+ on_i off_i on_q off_q use drop static_core

* correlation with the LO
bcorrelate_c corr_c 0 v=v(rf_out)*cos({6.283185307*flo}*time)
bcorrelate_s corr_s 0 v=v(rf_out)*sin({6.283185307*flo}*time)

* Hold the timestep to a 17th of the LO period, with trapezoidal integration and looser
* truncation control. Against a run at reltol 1e-4 with 2 ps steps, unbounded steps read
* the phase about 0.5 deg off, and a 14th of the period 0.48 deg off at ff_1v32_85c and 4 GHz.
.option reltol=2e-3 trtol=14 method=trap
.tran {1/(17*flo)} 59n 0 {1/(17*flo)}
.save v(rf_out) v(corr_c) v(corr_s) v(flo_value)

.control
run
set units=degrees
let flo = v(flo_value)[0]
let periods = floor(1.9e-9*flo)

* correlate each state over whole LO periods from 3 ns into its slot
let start = 17e-9
let stop = start + periods/flo
meas tran cos_zero integ v(corr_c) from=$&start to=$&stop
meas tran sin_zero integ v(corr_s) from=$&start to=$&stop
let start = 22e-9
let stop = start + periods/flo
meas tran cos_i_pos integ v(corr_c) from=$&start to=$&stop
meas tran sin_i_pos integ v(corr_s) from=$&start to=$&stop
let start = 27e-9
let stop = start + periods/flo
meas tran cos_i_neg integ v(corr_c) from=$&start to=$&stop
meas tran sin_i_neg integ v(corr_s) from=$&start to=$&stop
let start = 32e-9
let stop = start + periods/flo
meas tran cos_q_pos integ v(corr_c) from=$&start to=$&stop
meas tran sin_q_pos integ v(corr_s) from=$&start to=$&stop
let start = 37e-9
let stop = start + periods/flo
meas tran cos_q_neg integ v(corr_c) from=$&start to=$&stop
meas tran sin_q_neg integ v(corr_s) from=$&start to=$&stop
let start = 42e-9
let stop = start + periods/flo
meas tran cos_iq_pos_pos integ v(corr_c) from=$&start to=$&stop
meas tran sin_iq_pos_pos integ v(corr_s) from=$&start to=$&stop
let start = 47e-9
let stop = start + periods/flo
meas tran cos_iq_pos_neg integ v(corr_c) from=$&start to=$&stop
meas tran sin_iq_pos_neg integ v(corr_s) from=$&start to=$&stop
let start = 52e-9
let stop = start + periods/flo
meas tran cos_iq_neg_pos integ v(corr_c) from=$&start to=$&stop
meas tran sin_iq_neg_pos integ v(corr_s) from=$&start to=$&stop
let start = 57e-9
let stop = start + periods/flo
meas tran cos_iq_neg_neg integ v(corr_c) from=$&start to=$&stop
meas tran sin_iq_neg_neg integ v(corr_s) from=$&start to=$&stop

* subtract the zero-code leakage
let carrier_i_pos = (cos_i_pos - cos_zero) - j(sin_i_pos - sin_zero)
let carrier_i_neg = (cos_i_neg - cos_zero) - j(sin_i_neg - sin_zero)
let carrier_q_pos = (cos_q_pos - cos_zero) - j(sin_q_pos - sin_zero)
let carrier_q_neg = (cos_q_neg - cos_zero) - j(sin_q_neg - sin_zero)
let carrier_iq_pos_pos = (cos_iq_pos_pos - cos_zero) - j(sin_iq_pos_pos - sin_zero)
let carrier_iq_pos_neg = (cos_iq_pos_neg - cos_zero) - j(sin_iq_pos_neg - sin_zero)
let carrier_iq_neg_pos = (cos_iq_neg_pos - cos_zero) - j(sin_iq_neg_pos - sin_zero)
let carrier_iq_neg_neg = (cos_iq_neg_neg - cos_zero) - j(sin_iq_neg_neg - sin_zero)

* angle of each state against I+, less its ideal, wrapped to +-180 degrees
let offset = ph(carrier_i_neg) - ph(carrier_i_pos) - (180)
let error_i_neg = offset - 360*floor((offset + 180)/360)
let offset = ph(carrier_q_pos) - ph(carrier_i_pos) - (90)
let error_q_pos = offset - 360*floor((offset + 180)/360)
let offset = ph(carrier_q_neg) - ph(carrier_i_pos) - (-90)
let error_q_neg = offset - 360*floor((offset + 180)/360)
let offset = ph(carrier_iq_pos_pos) - ph(carrier_i_pos) - (45)
let error_iq_pos_pos = offset - 360*floor((offset + 180)/360)
let offset = ph(carrier_iq_pos_neg) - ph(carrier_i_pos) - (-45)
let error_iq_pos_neg = offset - 360*floor((offset + 180)/360)
let offset = ph(carrier_iq_neg_pos) - ph(carrier_i_pos) - (135)
let error_iq_neg_pos = offset - 360*floor((offset + 180)/360)
let offset = ph(carrier_iq_neg_neg) - ph(carrier_i_pos) - (-135)
let error_iq_neg_neg = offset - 360*floor((offset + 180)/360)
* largest magnitude, pairwise, because compose would merge signed values into one expression
let worst = abs(error_i_neg)
let worst = (worst + abs(error_q_pos) + abs(worst - abs(error_q_pos)))/2
let worst = (worst + abs(error_q_neg) + abs(worst - abs(error_q_neg)))/2
let worst = (worst + abs(error_iq_pos_pos) + abs(worst - abs(error_iq_pos_pos)))/2
let worst = (worst + abs(error_iq_pos_neg) + abs(worst - abs(error_iq_pos_neg)))/2
let worst = (worst + abs(error_iq_neg_pos) + abs(worst - abs(error_iq_neg_pos)))/2
let worst = (worst + abs(error_iq_neg_neg) + abs(worst - abs(error_iq_neg_neg)))/2
let imbalance = 100*(mag(carrier_q_pos)/mag(carrier_i_pos) - 1)
echo "error_q_pos_deg = $&error_q_pos"
echo "error_diagonal_deg = $&error_iq_pos_pos"
echo "gain_imbalance_pct = $&imbalance"
echo "max_error_deg = $&worst"
.endc

.end
