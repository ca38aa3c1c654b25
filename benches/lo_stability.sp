LO buffer feedback loop stability

* Supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* Static LO pins through their 50 ohm sources
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

* Awake, LO enabled
Rsleep analog_sleep 0 1k
Vawake awake_source 0 {vdd}
Rawake awake_source analog_awake 1k
Renable vddd lo_enable 1k

* Chain under test, with both feedback loops opened by probes
* Each probe is a 0 V source between a stage output and the return end of its
* feedback resistors, and a current source into the stage output, used one at
* a time for Middlebrook's double injection
Xchain vdd 0 lo_p analog_sleep analog_awake lo_enable gate_p stage_return stage gate_return lo_chain
Vprobe_input stage_return stage dc 0 ac 0
Iprobe_input 0 stage dc 0 ac 0
Vprobe_driver gate_return gate_p dc 0 ac 0
Iprobe_driver 0 gate_p dc 0 ac 0

* Opposite chain and the mixer as the real load
Xbuffer_n vdd 0 lo_n analog_sleep analog_awake lo_enable gate_n lo_buffer
Vbaseband baseband 0 {0.3*vdd}
Xfilter_p baseband in_p 0 rppd w=2u l=1.5u b=0
Xfilter_n baseband in_n 0 rppd w=2u l=1.5u b=0
Xmixer 0 in_p in_n gate_p gate_n out_p out_n mixer
Xtransformer out_p out_n 0 rf_out 0 transformer
Rload rf_out 0 50

.control
op
echo "lo_stability: input stage output at $&v(stage) V, driver output at $&v(gate_p) V"

* Input stage loop, voltage then current injection
alter Vprobe_input ac = 1
ac dec 40 1e5 1e11
let tv_input = -v(stage)/v(stage_return)
alter Vprobe_input ac = 0
alter Iprobe_input ac = 1
ac dec 40 1e5 1e11
let ti_input = (1 + i(Vprobe_input))/(-i(Vprobe_input))
alter Iprobe_input ac = 0

* Driver loop, voltage then current injection
alter Vprobe_driver ac = 1
ac dec 40 1e5 1e11
let tv_driver = -v(gate_p)/v(gate_return)
alter Vprobe_driver ac = 0
alter Iprobe_driver ac = 1
ac dec 40 1e5 1e11
let ti_driver = (1 + i(Vprobe_driver))/(-i(Vprobe_driver))

* Combine each pair into the loop gain and find its unity crossing
let frequencies = real(frequency)
let points = length(frequencies)
let loop_index = 0
repeat 2
  if loop_index = 0
    let tv = ac1.tv_input
    let ti = ac2.ti_input
    set loop = input
    set unity_name = input_unity_mhz
  else
    let tv = ac3.tv_driver
    let ti = ac4.ti_driver
    set loop = driver
    set unity_name = driver_unity_mhz
  end
  let loop_index = loop_index + 1
  let gain = (tv*ti - 1)/(tv + ti + 2)
  let magnitude = mag(gain)
  let phase = cph(gain)*180/pi
  let dc_gain_db = 20*log10(magnitude[0])
  echo "lo_stability: $loop loop gain at 100 kHz is $&dc_gain_db dB"
  let index = 1
  let found = 0
  while index < points
    if found = 0 and magnitude[index-1] >= 1 and magnitude[index] < 1
      let fraction = (log10(magnitude[index-1]))/(log10(magnitude[index-1]) - log10(magnitude[index]))
      let unity_hz = 10^(log10(frequencies[index-1]) + fraction*(log10(frequencies[index]) - log10(frequencies[index-1])))
      let unity_phase = phase[index-1] + fraction*(phase[index] - phase[index-1])
      let margin = 180 + unity_phase
      let found = 1
    end
    let index = index + 1
  end
  if found = 1
    let unity_mhz = unity_hz/1e6
    echo "phase_margin_deg = $&margin"
    echo "$unity_name = $&unity_mhz"
  else
    echo "lo_stability: the $loop loop gain never falls through unity"
  end
end
.endc

.end
