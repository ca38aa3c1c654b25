device_voltage: terminal voltages of the LO chains and mixers, asleep and awake

* Supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* Quadrature LO of the test set, each phase 0.4 V open circuit behind 50 ohm
* The amplitude ramps up over the first nanosecond, so that the operating point
* finds every phase at 0 V and no coupling capacitor starts charged off its level.
blo_ip source_ip 0 v = 0.4*min(time/1n, 1)*sin(2*pi*{flo}*time)
blo_in source_in 0 v = -0.4*min(time/1n, 1)*sin(2*pi*{flo}*time)
blo_qp source_qp 0 v = 0.4*min(time/1n, 1)*cos(2*pi*{flo}*time)
blo_qn source_qn 0 v = -0.4*min(time/1n, 1)*cos(2*pi*{flo}*time)
rlo_ip source_ip lo_ip 50
rlo_in source_in lo_in 50
rlo_qp source_qp lo_qp 50
rlo_qn source_qn lo_qn 50

* Sequence the macro through every state with the LO running
* Asleep to 5 ns, awake and parked to 20 ns, running to 40 ns, asleep to 50 ns with
* lo_enable still high, and running again from 50 ns.
vrelease release 0 pwl(0 {vddd} 5n {vddd} 5.05n 0 40n 0 40.05n {vddd} 50n {vddd} 50.05n 0)
xrelease power_down release vddd 0 sg13g2_buf_1
venable enable 0 pwl(0 0 20n 0 20.05n {vddd})
xenable lo_enable enable vddd 0 sg13g2_buf_1

* Bias and the four LO chains
xbias vdd 0 power_down analog_sleep analog_awake ibias_i ibias_q bias
xlo_ip vdd 0 lo_ip analog_sleep analog_awake lo_enable gate_ip lo_buffer
xlo_in vdd 0 lo_in analog_sleep analog_awake lo_enable gate_in lo_buffer
xlo_qp vdd 0 lo_qp analog_sleep analog_awake lo_enable gate_qp lo_buffer
xlo_qn vdd 0 lo_qn analog_sleep analog_awake lo_enable gate_qn lo_buffer

* Stand in for each DAC with 0.5 mA of DC through its filter and polarity switch
idac_i vdd dac_i 0.5m
xfilter_i 0 dac_i filtered_i baseband_filter
xswitch_i vdd 0 analog_awake vddd filtered_i mix_ip mix_in polarity_switch
idac_q vdd dac_q 0.5m
xfilter_q 0 dac_q filtered_q baseband_filter
xswitch_q vdd 0 analog_awake 0 filtered_q mix_qp mix_qn polarity_switch

* Mixers into the transformer and 50 ohm
xmixer_i 0 mix_ip mix_in gate_ip gate_in primary_p primary_n mixer
xmixer_q 0 mix_qp mix_qn gate_qp gate_qn primary_p primary_n mixer
xtransformer primary_p primary_n 0 rf_out 0 transformer
rload rf_out 0 50

.csparam flo_cs = {flo}

.control
let period = 1/flo_cs
let step_max = period/50
tran $&step_max 65n 0 $&step_max

* Largest voltage between any two of a device's terminals (drain, gate, source, bulk)
define larger(p, q) (p + q + abs(p - q))/2
define pair_max(d, g, s, b) larger(larger(larger(abs(d - g), abs(d - s)), larger(abs(d - b), abs(g - s))), larger(abs(g - b), abs(s - b)))

* Split the run into the sleep windows and the awake window
let asleep = (time lt 5n) + (time gt 40n)*(time lt 50n)
let awake = 1 - asleep
let vss = 0*time
let worst_asleep = 0
let worst_awake = 0
let unread = 0
set worst_asleep_device = none
set worst_awake_device = none

* List every MOS of one LO chain and of the mixers, as drain, gate, source and bulk
foreach phase ip in qp qn
  set c = xlo_{$phase}.xchain
  set b = xlo_{$phase}
  set g = gate_{$phase}
  set devices = ( {$c}.bias_n {$c}.bias_p {$c}.trip_n {$c}.trip_p {$c}.steal_n {$c}.steal_p {$c}.bias_footer {$c}.bias_p_sleep {$c}.input_n {$c}.input_p {$c}.input_footer {$c}.input_sleep {$c}.enable_na {$c}.enable_nb {$c}.enable_pa {$c}.enable_pb {$c}.running_n {$c}.running_p {$c}.driver_n {$c}.driver_p {$c}.driver_footer {$c}.driver_park {$c}.bias_n_header {$c}.sleep_switch {$c}.sleep_diode {$c}.sleep_sink {$c}.input_close_n {$c}.input_close_p {$c}.driver_bias_switch )
  set drains = ( {$c}.bias_n {$c}.bias_p {$c}.trip {$c}.trip {$c}.bias_n {$c}.bias_p {$c}.bias_foot {$c}.bias_p_switch {$b}.stage {$b}.stage {$c}.input_foot {$b}.stage {$c}.parked {$c}.enable_stack {$c}.parked {$c}.parked {$c}.running {$c}.running {$g} {$g} {$c}.driver_foot {$g} {$c}.feed_top {$c}.sleep_top {$c}.bias_n {$c}.bias_n {$c}.input_fb_near {$c}.input_fb_near {$c}.driver_bias )
  set gates = ( {$c}.bias_n {$c}.bias_p {$c}.trip {$c}.trip {$c}.trip {$c}.trip analog_awake analog_awake {$c}.input_n {$c}.input_p {$c}.running {$c}.running lo_enable analog_awake lo_enable analog_awake {$c}.parked {$c}.parked {$c}.driver_n {$c}.driver_p {$c}.running {$c}.running analog_sleep analog_awake {$c}.bias_n analog_sleep analog_awake analog_sleep {$c}.parked )
  set sources = ( {$c}.bias_foot vdd {$c}.bias_foot vdd {$c}.bias_foot vdd vss vss {$c}.input_foot vdd vss vdd {$c}.enable_stack vss vdd vdd vss vdd {$c}.driver_foot vdd vss vdd vdd vdd {$c}.sleep_top vss {$c}.input_fb_far {$c}.input_fb_far {$c}.bias_n )
  set bulks = ( vss vdd vss vdd vss vdd vss vss vss vdd vss vdd vss vss vdd vdd vss vdd vss vdd vss vdd vdd vdd vdd vss vss vdd vdd )
  strcmp first "$phase" "ip"
  if $first = 0
    set devices = ( $devices xmixer_i.straight_p xmixer_i.straight_n xmixer_i.cross_p xmixer_i.cross_n xmixer_q.straight_p xmixer_q.straight_n xmixer_q.cross_p xmixer_q.cross_n )
    set drains = ( $drains primary_p primary_n primary_n primary_p primary_p primary_n primary_n primary_p )
    set gates = ( $gates gate_ip gate_ip gate_in gate_in gate_qp gate_qp gate_qn gate_qn )
    set sources = ( $sources mix_ip mix_in mix_ip mix_in mix_qp mix_qn mix_qp mix_qn )
    set bulks = ( $bulks vss vss vss vss vss vss vss vss )
  end

  * Take each device's worst pair, asleep and awake
  let index = 1
  foreach device $devices
    set d = $drains[$&index]
    set gg = $gates[$&index]
    set s = $sources[$&index]
    set k = $bulks[$&index]
    let pair = -1 + 0*time
    let pair = pair_max(v($d), v($gg), v($s), v($k))
    if vecmax(pair) < 0
      let unread = unread + 1
      echo "device_voltage: $device could not be read"
    end
    let device_asleep = vecmax(asleep*pair)
    let device_awake = vecmax(awake*pair)
    if device_asleep > worst_asleep
      let worst_asleep = device_asleep
      set worst_asleep_device = $device
    end
    if device_awake > worst_awake
      let worst_awake = device_awake
      set worst_awake_device = $device
    end
    let index = index + 1
  end
  let listed = index - 1
  echo "device_voltage: $&listed devices read with the $phase chain"
end

* Report both states and the worse of them
echo "device_voltage: asleep $&worst_asleep V at $worst_asleep_device, awake $&worst_awake V at $worst_awake_device"
let worst = larger(worst_asleep, worst_awake)
if unread = 0
  echo "asleep_pair_v = $&worst_asleep"
  echo "awake_pair_v = $&worst_awake"
  echo "max_pair_v = $&worst"
else
  echo "device_voltage: $&unread devices could not be read, so no figure is given"
end
.endc

.end
