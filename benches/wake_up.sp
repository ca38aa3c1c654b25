wake-up from power-down release from full scale down to the lowest code

.include $ROOT/circuits/envelope_path.sp
.include $ROOT/circuits/modulator_core.sp
.include $ROOT/benches/fixtures.inc

* supplies; the LO is static and every mixer switch parked on
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
rlo_enable lo_enable 0 1k
rload_full rf_full 0 50
rload_low rf_low 0 50
rload_lowest rf_lowest 0 50

* power_down released at 5 ns with a 50 ps edge
vpower_down power_down_source 0 pwl(0 {vddd} 5n {vddd} 5.05n 0)
rpower_down power_down_source power_down 1k

* static controls: polarity 0, weights 63, segments enabled
rpolarity polarity 0 1k
rhigh high vddd 1k
rlow low 0 1k
ron on 0 100
roff off vdd 100
ruse use 0 100
rdrop drop vdd 100

* I at code 63 and Q at code 32, I at code 16 and Q at code 8, I at code 1 and Q at code 2
xfull vdd 0 lo_ip lo_in lo_qp lo_qn rf_full power_down lo_enable polarity polarity
+ high high high high high high low low low low low high
+ on off on off use drop static_core
xlow vdd 0 lo_ip lo_in lo_qp lo_qn rf_low power_down lo_enable polarity polarity
+ low low low low high low low low low high low low
+ on off on off use drop static_core
xlowest vdd 0 lo_ip lo_in lo_qp lo_qn rf_lowest power_down lo_enable polarity polarity
+ high low low low low low low high low low low low
+ on off on off use drop static_core

* baseband current as the drop across each path's filter resistor
* Steps of up to 0.5 ns read the wake-up within 1.4 ns of 0.2 ns steps, in about half the
* time; 1 ns steps were 3.7 ns off at tt_1v20_25c.
.tran 0.2n 300n 0 0.5n
.save v(xfull.xcore.xpath_i.dac_out) v(xfull.xcore.xpath_i.filtered)
+ v(xfull.xcore.xpath_q.dac_out) v(xfull.xcore.xpath_q.filtered)
+ v(xlow.xcore.xpath_i.dac_out) v(xlow.xcore.xpath_i.filtered)
+ v(xlow.xcore.xpath_q.dac_out) v(xlow.xcore.xpath_q.filtered)
+ v(xlowest.xcore.xpath_i.dac_out) v(xlowest.xcore.xpath_i.filtered)
+ v(xlowest.xcore.xpath_q.dac_out) v(xlowest.xcore.xpath_q.filtered)
+ v(vdd) v(xfull.xcore.gate_ip) v(xfull.xcore.gate_in) v(xfull.xcore.gate_qp) v(xfull.xcore.gate_qn)

.control
run

* settle time: last time the current is more than 1% from its mean over 270 to 295 ns
* A code whose mean still moves by more than 0.1% from 220-245 ns to 270-295 ns has not
* settled inside the run, so its figure is the whole run after release, 294.95 ns.
let code63 = v(xfull.xcore.xpath_i.dac_out) - v(xfull.xcore.xpath_i.filtered)
let code32 = v(xfull.xcore.xpath_q.dac_out) - v(xfull.xcore.xpath_q.filtered)
let code16 = v(xlow.xcore.xpath_i.dac_out) - v(xlow.xcore.xpath_i.filtered)
let code8 = v(xlow.xcore.xpath_q.dac_out) - v(xlow.xcore.xpath_q.filtered)
let code1 = v(xlowest.xcore.xpath_i.dac_out) - v(xlowest.xcore.xpath_i.filtered)
let code2 = v(xlowest.xcore.xpath_q.dac_out) - v(xlowest.xcore.xpath_q.filtered)
let wake_ns = 0
foreach code 63 32 16 8 2 1
  meas tran final_code$code avg code$code from=270n to=295n
  meas tran early_code$code avg code$code from=220n to=245n
  let deviation = abs(code$code/final_code$code - 1)
  meas tran settled_code$code when deviation=0.01 cross=last
  let wake_this = (settled_code$code - 5.05e-9)*1e9
  let drift = 100*abs(early_code$code/final_code$code - 1)
  if drift > 0.1
    echo "code $code still moves by $&drift % at the end of the run"
    let wake_this = 294.95
  end
  let wake_code$code = wake_this
  if wake_this > wake_ns
    let wake_ns = wake_this
  end
end
echo "wake_ns = $&wake_ns"
echo "wake_code63_ns = $&wake_code63"
echo "wake_code16_ns = $&wake_code16"
echo "wake_code8_ns = $&wake_code8"
echo "wake_code2_ns = $&wake_code2"
echo "wake_code1_ns = $&wake_code1"

* amplitude DAC transfer, settled current against code 63, ideal code/63
let transfer_code32 = final_code32/final_code63
let transfer_code16 = final_code16/final_code63
let transfer_code8 = final_code8/final_code63
let transfer_code2 = final_code2/final_code63
let transfer_code1 = final_code1/final_code63
echo "transfer_code32 = $&transfer_code32"
echo "transfer_code16 = $&transfer_code16"
echo "transfer_code8 = $&transfer_code8"
echo "transfer_code2 = $&transfer_code2"
echo "transfer_code1 = $&transfer_code1"

* parked mixer gates, lowest of the four, in % of vdd
meas tran gate_ip find v(xfull.xcore.gate_ip) at=295n
meas tran gate_in find v(xfull.xcore.gate_in) at=295n
meas tran gate_qp find v(xfull.xcore.gate_qp) at=295n
meas tran gate_qn find v(xfull.xcore.gate_qn) at=295n
let supply = v(vdd)[0]
let lowest_i = (gate_ip + gate_in - abs(gate_ip - gate_in))/2
let lowest_q = (gate_qp + gate_qn - abs(gate_qp - gate_qn))/2
let lowest = (lowest_i + lowest_q - abs(lowest_i - lowest_q))/2
let parked_pct = 100*lowest/supply
echo "mixer_gate_parked_pct = $&parked_pct"
.endc

.end
