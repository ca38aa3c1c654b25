mixers, LO chains and transformer with a DC current in place of each DAC

* supplies and test set
vdd vdd 0 {vdd}
.param t_lo=0
xlo lo_ip lo_in lo_qp lo_qn 0 quadrature_lo start={t_lo}
rload rf_out 0 50

* bias pins of the LO chains and polarity switches: awake
vawake awake_source 0 {vdd}
rawake awake_source analog_awake 1k
rsleep analog_sleep 0 1k
rpolarity polarity 0 1k

* LO parked for the operating point, then switching from 2 ns
vlo_enable lo_enable_source 0 pwl(0 0 2n 0 2.05n {vddd})
rlo_enable lo_enable_source lo_enable 1k

* windows of 12 LO periods: leakage, then I at full scale, then Q at full scale
* The leakage window opens 12 ns after lo_enable, clear of the 9.2 ns LO start-up at
* ss_1v08_m40c and 8 GHz. Each path's window opens 7 ns after its current steps, because
* with the LO switching at ss_1v08_m40c and 8 GHz the filter settles with a time constant
* of about 1.1 ns, over twice that with the mixer parked.
.param t_leakage=14n t_window={12/flo} t_settle=7n
.param t_on_i={t_leakage+t_window} t_read_i={t_on_i+t_settle}
.param t_on_q={t_read_i+t_window} t_read_q={t_on_q+t_settle}
.param t_stop={t_read_q+t_window+0.1n}
idac_i vdd dac_i pwl(0 0 {t_on_i} 0 {t_on_i+50p} {full_i} {t_on_q} {full_i} {t_on_q+50p} 0)
idac_q vdd dac_q pwl(0 0 {t_on_q} 0 {t_on_q+50p} {full_q})

* baseband filters and polarity switches of both paths
xfilter_i 0 dac_i filtered_i baseband_filter
xfilter_q 0 dac_q filtered_q baseband_filter
xpolarity_i vdd 0 analog_awake polarity filtered_i mix_ip mix_in polarity_switch
xpolarity_q vdd 0 analog_awake polarity filtered_q mix_qp mix_qn polarity_switch

* LO chains, mixers and transformer as in the core
xlo_ip vdd 0 lo_ip analog_sleep analog_awake lo_enable gate_ip lo_buffer
xlo_in vdd 0 lo_in analog_sleep analog_awake lo_enable gate_in lo_buffer
xlo_qp vdd 0 lo_qp analog_sleep analog_awake lo_enable gate_qp lo_buffer
xlo_qn vdd 0 lo_qn analog_sleep analog_awake lo_enable gate_qn lo_buffer
xmixer_i 0 mix_ip mix_in gate_ip gate_in primary_p primary_n mixer
xmixer_q 0 mix_qp mix_qn gate_qp gate_qn primary_p primary_n mixer
xtransformer primary_p primary_n 0 rf_out 0 transformer

* Hold the timestep to a 14th of the LO period with trapezoidal integration, as the other
* testbenches with the LO running do
.option reltol=2e-3 trtol=14 method=trap
.tran {1/(14*flo)} {t_stop} 0 {1/(14*flo)}
.save v(rf_out) v(dac_i) v(dac_q)

.csparam lo_frequency = {flo}
.csparam lo_start = {t_lo}
.csparam leakage_start = {t_leakage}
.csparam on_i_start = {t_on_i}
.csparam read_i_start = {t_read_i}
.csparam on_q_start = {t_on_q}
.csparam read_q_start = {t_read_q}

.control
set wr_singlescale
set wr_vecnames
run
wrdata mixer.txt v(rf_out) v(dac_i) v(dac_q)
print lo_frequency lo_start leakage_start on_i_start read_i_start on_q_start read_q_start
echo model_deck_complete
.endc

.end
