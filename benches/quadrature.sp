LO chain quadrature under mismatch

* Supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* Quadrature LO, each phase 0.4 V open circuit behind 50 ohm
* Q starts at zero at 0 s and I a quarter period later, so that no source holds
* a level before it starts. A held level of 0.4 V on the Q pins took over 10 ns
* to leave the coupling capacitors at ss_1v08_m40c.
Vlo_ip source_ip 0 sin(0 0.4 {flo} {0.25/flo} 0 0)
Vlo_in source_in 0 sin(0 -0.4 {flo} {0.25/flo} 0 0)
Vlo_qp source_qp 0 sin(0 0.4 {flo} 0 0 0)
Vlo_qn source_qn 0 sin(0 -0.4 {flo} 0 0 0)
Rlo_ip source_ip lo_ip 50
Rlo_in source_in lo_in 50
Rlo_qp source_qp lo_qp 50
Rlo_qn source_qn lo_qn 50

* Awake and enabled throughout
Rsleep analog_sleep 0 1k
Vawake awake_source 0 {vdd}
Rawake awake_source analog_awake 1k
Renable vddd lo_enable 1k

* Four chains, one for each mixer gate
Xbuffer_ip vdd 0 lo_ip analog_sleep analog_awake lo_enable gate_ip lo_buffer
Xbuffer_in vdd 0 lo_in analog_sleep analog_awake lo_enable gate_in lo_buffer
Xbuffer_qp vdd 0 lo_qp analog_sleep analog_awake lo_enable gate_qp lo_buffer
Xbuffer_qn vdd 0 lo_qn analog_sleep analog_awake lo_enable gate_qn lo_buffer

* Both mixers fed through filter resistors, summed into the transformer
* A DC level in place of each DAC puts about 1 mA through each mixer input
Vbaseband baseband 0 {0.3*vdd}
Xfilter_ip baseband mix_ip 0 rppd w=2u l=1.5u b=0
Xfilter_in baseband mix_in 0 rppd w=2u l=1.5u b=0
Xfilter_qp baseband mix_qp 0 rppd w=2u l=1.5u b=0
Xfilter_qn baseband mix_qn 0 rppd w=2u l=1.5u b=0
Xmixer_i 0 mix_ip mix_in gate_ip gate_in primary_p primary_n mixer
Xmixer_q 0 mix_qp mix_qn gate_qp gate_qn primary_p primary_n mixer
Xtransformer primary_p primary_n 0 rf_out 0 transformer
Rload rf_out 0 50

* Differential I and Q gate waveforms against the LO's cosine and sine
Bcorrelate_ic corr_ic 0 v=(v(gate_ip)-v(gate_in))*cos({6.283185307*flo}*time)
Bcorrelate_is corr_is 0 v=(v(gate_ip)-v(gate_in))*sin({6.283185307*flo}*time)
Bcorrelate_qc corr_qc 0 v=(v(gate_qp)-v(gate_qn))*cos({6.283185307*flo}*time)
Bcorrelate_qs corr_qs 0 v=(v(gate_qp)-v(gate_qn))*sin({6.283185307*flo}*time)

.csparam flo_cs = {flo}

.control
save v(corr_ic) v(corr_is) v(corr_qc) v(corr_qs)

* Run two windows of 12 LO periods after 3 ns of settling
let period = 1/flo_cs
let step_max = period/50
let first = 3n
let middle = first + 12*period
let stop = first + 24*period
tran $&step_max $&stop 0 $&step_max

* Correlate each window
meas tran ic_1 integ v(corr_ic) from=$&first to=$&middle
meas tran is_1 integ v(corr_is) from=$&first to=$&middle
meas tran qc_1 integ v(corr_qc) from=$&first to=$&middle
meas tran qs_1 integ v(corr_qs) from=$&first to=$&middle
meas tran ic_2 integ v(corr_ic) from=$&middle to=$&stop
meas tran is_2 integ v(corr_is) from=$&middle to=$&stop
meas tran qc_2 integ v(corr_qc) from=$&middle to=$&stop
meas tran qs_2 integ v(corr_qs) from=$&middle to=$&stop

* Find the phase lead of Q over I in each window
* A waveform cos(wt + phase) correlates to cos(phase) and -sin(phase).
let lead_1 = 180/pi*ph((qc_1 - j(qs_1))/(ic_1 - j(is_1)))
let lead_2 = 180/pi*ph((qc_2 - j(qs_2))/(ic_2 - j(is_2)))
let drift = abs(lead_2 - lead_1)
echo "quadrature: Q leads I by $&lead_1 then $&lead_2 deg"

* Report only if both windows agree within 0.2 degrees
if drift < 0.2
  let iq_phase_error_deg = abs(lead_2 - 90)
  echo "iq_lead_deg = $&lead_2"
  echo "iq_phase_error_deg = $&iq_phase_error_deg"
else
  echo "quadrature: the phase had not settled, the windows differ by $&drift deg"
end
.endc

.end
