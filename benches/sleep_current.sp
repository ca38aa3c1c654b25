awake and sleep current of the analog macro, LO static, logic levels from either logic supply

.include $ROOT/circuits/envelope_path.sp
.include $ROOT/circuits/modulator_core.sp
.include $ROOT/circuits/modulator.sp

* Every logic input sits at its worst sleeping state: weights and amplitude codes high after a
* full-scale waveform, segment enables low, lo_enable high. One macro takes its logic levels
* from vddd, the other from the far end of the logic supply range, so a vdd receiver may see
* its input 0.24 V below its own supply.
.param vddd_far = {vdd > 1.2 ? 1.08 : (vdd < 1.2 ? 1.32 : 1.08)}

* timeline: awake at code 63, awake at code 0, then asleep with the codes back at 63
* The rest of the macro, mostly the LO chains, draws 1.5 to 3.8 mA awake with the LO static
* whether or not the bias has started, so the figure that shows a biased macro is
* idd_envelope_ua, the current that code 63 adds over code 0.
.param awake_from=5n codes_off=15n zero_from=25n sleep_at=35n codes_on=36n edge=100p

* The sleep window opens 1 ms after power_down rises. The unit sources' drains in the array
* and the LO chains' trip-point nodes drift to their sleep levels on leakage alone, which at
* ss_1v08_m40c takes about a millisecond to bring the current within about 1% of its settled
* value.
.param sleep_from={sleep_at+1m} sleep_to={sleep_at+2m}
.csparam awake_from={awake_from}
.csparam codes_off={codes_off}
.csparam zero_from={zero_from}
.csparam sleep_at={sleep_at}
.csparam sleep_from={sleep_from}
.csparam sleep_to={sleep_to}

* supplies; each macro has its own vdd source to read its current
vdd_near vdd_near 0 {vdd}
vdd_far vdd_far 0 {vdd}
vlogic_near logic_near 0 {vddd}
vlogic_far logic_far 0 {vddd_far}

* static LO at the test set's idle level
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
rload_near rf_near 0 50
rload_far rf_far 0 50

* stepped logic inputs: power_down and both amplitude codes
vsleep_near sleep_near 0 pwl(0 0 {sleep_at} 0 {sleep_at+edge} {vddd})
vsleep_far sleep_far 0 pwl(0 0 {sleep_at} 0 {sleep_at+edge} {vddd_far})
vcode_near code_source_near 0 pwl(0 {vddd} {codes_off} {vddd} {codes_off+edge} 0 {codes_on} 0 {codes_on+edge} {vddd})
vcode_far code_source_far 0 pwl(0 {vddd_far} {codes_off} {vddd_far} {codes_off+edge} 0 {codes_on} 0 {codes_on+edge} {vddd_far})

* logic inputs through 1 kohm
rsleep_near power_down_near sleep_near 1k
rcode_near code_near code_source_near 1k
rhigh_near high_near logic_near 1k
rsleep_far power_down_far sleep_far 1k
rcode_far code_far code_source_far 1k
rhigh_far high_far logic_far 1k
rlow low 0 1k

xnear vdd_near 0 lo_ip lo_in lo_qp lo_qn rf_near power_down_near high_near low low
+ code_near code_near code_near code_near code_near code_near
+ code_near code_near code_near code_near code_near code_near
+ low low low low low low low low low low low
+ low low low low low low low low low low low
+ high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near
+ high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near
+ high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near
+ high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near
+ high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near
+ high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near high_near
+ modulator
xfar vdd_far 0 lo_ip lo_in lo_qp lo_qn rf_far power_down_far high_far low low
+ code_far code_far code_far code_far code_far code_far
+ code_far code_far code_far code_far code_far code_far
+ low low low low low low low low low low low
+ low low low low low low low low low low low
+ high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far
+ high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far
+ high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far
+ high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far
+ high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far
+ high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far high_far
+ modulator

* Allow the operating point more iterations
* With two macros and every LO chain self-biased on a static LO, the default 100 did
* not reach an operating point at ss_1v32_m40c.
.option itl1=500

* mean supply currents over windows of the transient, never from the operating point
* Steps of up to 100 us keep the millisecond of sleep to a few dozen timepoints.
.tran 0.5n {sleep_to} 0 100u
.save i(vdd_near) i(vdd_far)
.control
run

* awake at code 63 and at code 0
meas tran full_near avg i(vdd_near) from=$&awake_from to=$&codes_off
meas tran full_far avg i(vdd_far) from=$&awake_from to=$&codes_off
meas tran zero_near avg i(vdd_near) from=$&zero_from to=$&sleep_at
meas tran zero_far avg i(vdd_far) from=$&zero_from to=$&sleep_at

* asleep
meas tran idd_near avg i(vdd_near) from=$&sleep_from to=$&sleep_to
meas tran idd_far avg i(vdd_far) from=$&sleep_from to=$&sleep_to

* print the lower awake and the higher sleep current of the two macros
let awake_near_ua = -1e6*full_near
let awake_far_ua = -1e6*full_far
let awake_ua = (awake_near_ua + awake_far_ua - abs(awake_near_ua - awake_far_ua))/2
let envelope_near_ua = -1e6*(full_near - zero_near)
let envelope_far_ua = -1e6*(full_far - zero_far)
let envelope_ua = (envelope_near_ua + envelope_far_ua - abs(envelope_near_ua - envelope_far_ua))/2
let near_ua = -1e6*idd_near
let far_ua = -1e6*idd_far
let worst = (near_ua + far_ua + abs(near_ua - far_ua))/2
echo "idd_awake_ua = $&awake_ua"
echo "idd_envelope_near_ua = $&envelope_near_ua"
echo "idd_envelope_far_ua = $&envelope_far_ua"
echo "idd_envelope_ua = $&envelope_ua"
echo "idd_near_ua = $&near_ua"
echo "idd_far_ua = $&far_ua"
echo "idd_ua = $&worst"
.endc

.end
