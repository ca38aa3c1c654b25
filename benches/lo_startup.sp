LO buffer start-up after sleep release

* Supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* LO phases from 50 ohm sources
Vlo_p lo_p_source 0 sin(0 0.4 {flo})
Rlo_p lo_p_source lo_p 50
Vlo_n lo_n_source 0 sin(0 -0.4 {flo})
Rlo_n lo_n_source lo_n 50

* Sleep released at 1 ns
Vsleep sleep_source 0 pulse({vdd} 0 1n 50p 50p 1 2)
Rsleep sleep_source analog_sleep 1k
Vawake awake_source 0 pulse(0 {vdd} 1n 50p 50p 1 2)
Rawake awake_source analog_awake 1k

* LO enabled throughout
Renable vddd lo_enable 1k

* One chain for each mixer gate
Xbuffer_p vdd 0 lo_p analog_sleep analog_awake lo_enable gate_p lo_buffer
Xbuffer_n vdd 0 lo_n analog_sleep analog_awake lo_enable gate_n lo_buffer

* Mixer fed through filter resistors, into the transformer and 50 ohm
* A DC level in place of the DAC puts about 1 mA through each input
Vbaseband baseband 0 {0.3*vdd}
Xfilter_p baseband in_p 0 rppd w=2u l=1.5u b=0
Xfilter_n baseband in_n 0 rppd w=2u l=1.5u b=0
Xmixer 0 in_p in_n gate_p gate_n out_p out_n mixer
Xtransformer out_p out_n 0 rf_out 0 transformer
Rload rf_out 0 50

.csparam flo_cs = {flo}
.csparam vdd_cs = {vdd}

.control
save v(gate_p)

* Run 30 ns past the release
let period = 1/flo_cs
let step_max = period/50
let release = 1n
let stop = 31n
tran $&step_max $&stop 0 $&step_max

* Scan the mixer gate for crossings of vdd/2, one period at a time
let threshold = vdd_cs/2
let level = v(gate_p)
let times = time
let points = length(times)
let index = 1
let rise = -1
let fall = -1
let first_good = -1
let good = 0
let bad = 0
let tail_start = stop - 10n
let tail_middle = stop - 5n
let tail_good = 0
let tail_duty = 0
let early_low = vdd_cs
let early_high = 0
let late_low = vdd_cs
let late_high = 0
while index < points
  let before = level[index-1]
  let after = level[index]
  if times[index] > tail_start and times[index] <= tail_middle
    if after < early_low
      let early_low = after
    end
    if after > early_high
      let early_high = after
    end
  end
  if times[index] > tail_middle
    if after < late_low
      let late_low = after
    end
    if after > late_high
      let late_high = after
    end
  end
  if before < threshold and after >= threshold
    let crossing = times[index-1] + (threshold - before)*(times[index] - times[index-1])/(after - before)
    if rise > release and fall > rise
      let duty = (fall - rise)/(crossing - rise)
      if duty < 0.45 or duty > 0.55
        let bad = bad + 1
        let first_good = -1
      else
        let good = good + 1
        if first_good < 0
          let first_good = rise
        end
        if rise > tail_start
          let tail_good = tail_good + 1
          let tail_duty = tail_duty + duty
        end
      end
    end
    let rise = crossing
  end
  if before >= threshold and after < threshold
    let fall = times[index-1] + (threshold - before)*(times[index] - times[index-1])/(after - before)
  end
  let index = index + 1
end

* Report only if the duty cycle held through the last 10 ns
let tail_expected = floor(10n*flo_cs) - 2
echo "lo_startup: $&good periods in range, $&bad out of range, $&tail_good in the last 10 ns"
if first_good > 0 and tail_good >= tail_expected
  let startup_ns = (first_good - release)*1e9
  let duty_pct = 100*tail_duty/tail_good
  echo "startup_ns = $&startup_ns"
  echo "settled_duty_pct = $&duty_pct"
else
  echo "lo_startup: the duty cycle did not settle within the run"
end

* Report the swing only if both halves of the last 10 ns agree within 1% of vdd
let tail_low = early_low
if late_low < early_low
  let tail_low = late_low
end
let tail_high = early_high
if late_high > early_high
  let tail_high = late_high
end
let low_drift = abs(late_low - early_low)/vdd_cs
let high_drift = abs(late_high - early_high)/vdd_cs
let drift_pct = 100*low_drift
if high_drift > low_drift
  let drift_pct = 100*high_drift
end
echo "lo_startup: gate from $&tail_low to $&tail_high V, halves differ by $&drift_pct % of vdd"
if tail_good >= tail_expected and low_drift < 0.01 and high_drift < 0.01
  let gate_swing_pct = 100*(tail_high - tail_low)/vdd_cs
  echo "gate_low_v = $&tail_low"
  echo "gate_high_v = $&tail_high"
  echo "gate_swing_pct = $&gate_swing_pct"
else
  echo "lo_startup: the gate swing did not settle within the run"
end
.endc

.end
