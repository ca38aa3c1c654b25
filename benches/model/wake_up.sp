path current after power-down release at codes 63, 32, 16, 8, 2 and 1, LO parked

* supplies; the LO is static and every mixer switch parked on
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
rlo_enable lo_enable 0 1k
rload_first rf_first 0 50
rload_second rf_second 0 50
rload_third rf_third 0 50

* power_down released at 5 ns with a 50 ps edge, timed from the end of the edge
.param t_release=5n
vpower_down power_down_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release+50p} 0)
rpower_down power_down_source power_down 1k

* static controls: polarity 0, weights 63, segments enabled
rpolarity polarity 0 1k
rhigh high vddd 1k
rlow low 0 1k
ron on 0 100
roff off vdd 100
ruse use 0 100
rdrop drop vdd 100

* I at code 63 and Q at code 16; a second macro holds I at code 8 and Q at code 32, a third I at
* code 1 and Q at code 2
xfirst vdd 0 lo_ip lo_in lo_qp lo_qn rf_first power_down lo_enable polarity polarity
+ high high high high high high low low low low high low
+ on off on off use drop static_core
xsecond vdd 0 lo_ip lo_in lo_qp lo_qn rf_second power_down lo_enable polarity polarity
+ low low low high low low low low low low low high
+ on off on off use drop static_core
xthird vdd 0 lo_ip lo_in lo_qp lo_qn rf_third power_down lo_enable polarity polarity
+ high low low low low low low high low low low low
+ on off on off use drop static_core

* baseband current as the drop across each path's filter resistor
* Code 1 settles from above after the wake kick's overshoot, by about 130 ns at the worst
* crossed corner, so the run goes on to 200 ns to end well inside its 1% band.
.tran 0.2n 200n 0 0.5n
.save v(xfirst.xcore.xpath_i.dac_out) v(xfirst.xcore.xpath_i.filtered)
+ v(xfirst.xcore.xpath_q.dac_out) v(xfirst.xcore.xpath_q.filtered)
+ v(xsecond.xcore.xpath_i.dac_out) v(xsecond.xcore.xpath_i.filtered)
+ v(xsecond.xcore.xpath_q.dac_out) v(xsecond.xcore.xpath_q.filtered)
+ v(xthird.xcore.xpath_i.dac_out) v(xthird.xcore.xpath_i.filtered)
+ v(xthird.xcore.xpath_q.dac_out) v(xthird.xcore.xpath_q.filtered)

.csparam release = {t_release+50p}

.control
set wr_singlescale
set wr_vecnames
run
let drop_i_63 = v(xfirst.xcore.xpath_i.dac_out) - v(xfirst.xcore.xpath_i.filtered)
let drop_q_16 = v(xfirst.xcore.xpath_q.dac_out) - v(xfirst.xcore.xpath_q.filtered)
let drop_i_8 = v(xsecond.xcore.xpath_i.dac_out) - v(xsecond.xcore.xpath_i.filtered)
let drop_q_32 = v(xsecond.xcore.xpath_q.dac_out) - v(xsecond.xcore.xpath_q.filtered)
let drop_i_1 = v(xthird.xcore.xpath_i.dac_out) - v(xthird.xcore.xpath_i.filtered)
let drop_q_2 = v(xthird.xcore.xpath_q.dac_out) - v(xthird.xcore.xpath_q.filtered)
wrdata wake_up.txt drop_i_63 drop_q_16 drop_i_8 drop_q_32 drop_i_1 drop_q_2
print release
echo model_deck_complete
.endc

.end
