nominal envelope step error with the LO running

.include $ROOT/circuits/envelope_path.sp
.include $ROOT/circuits/modulator_core.sp
.include $ROOT/benches/fixtures.inc

* supplies and test set
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xlo lo_ip lo_in lo_qp lo_qn 0 quadrature_lo start=0
rload rf_out 0 50

* LO parked for the operating point, then switching from 2 ns
vlo_enable lo_enable_source 0 pwl(0 0 2n 0 2.05n {vddd})
rlo_enable lo_enable_source lo_enable 1k

* static controls: awake, polarity 0, I at code 63, Q at code 0
rpower_down power_down 0 1k
rpolarity polarity 0 1k
rhigh high vddd 1k
rlow low 0 1k

* steering levels through 100 ohm for the static weights and the idle Q path
ron on 0 100
roff off vdd 100

* Segment k is enabled at 14 ns + 4 ns x k, so each of the 12 levels holds for 4 ns, about
* seven time constants of the baseband filter. The first enable comes 12 ns after the LO starts
* switching, past the slowest LO start-up. Shorter levels would measure the filter's settling
* rather than the staircase.
* The output side of each pair turns on 20 ps before the dump side turns off.
vsel_out0 sel_out0_source 0 pwl(0 {vdd} 14n {vdd} 14.05n 0)
vsel_dump0 sel_dump0_source 0 pwl(0 0 14.02n 0 14.07n {vdd})
rsel_out0 sel_out0_source sel_out0 100
rsel_dump0 sel_dump0_source sel_dump0 100
vsel_out1 sel_out1_source 0 pwl(0 {vdd} 18n {vdd} 18.05n 0)
vsel_dump1 sel_dump1_source 0 pwl(0 0 18.02n 0 18.07n {vdd})
rsel_out1 sel_out1_source sel_out1 100
rsel_dump1 sel_dump1_source sel_dump1 100
vsel_out2 sel_out2_source 0 pwl(0 {vdd} 22n {vdd} 22.05n 0)
vsel_dump2 sel_dump2_source 0 pwl(0 0 22.02n 0 22.07n {vdd})
rsel_out2 sel_out2_source sel_out2 100
rsel_dump2 sel_dump2_source sel_dump2 100
vsel_out3 sel_out3_source 0 pwl(0 {vdd} 26n {vdd} 26.05n 0)
vsel_dump3 sel_dump3_source 0 pwl(0 0 26.02n 0 26.07n {vdd})
rsel_out3 sel_out3_source sel_out3 100
rsel_dump3 sel_dump3_source sel_dump3 100
vsel_out4 sel_out4_source 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
vsel_dump4 sel_dump4_source 0 pwl(0 0 30.02n 0 30.07n {vdd})
rsel_out4 sel_out4_source sel_out4 100
rsel_dump4 sel_dump4_source sel_dump4 100
vsel_out5 sel_out5_source 0 pwl(0 {vdd} 34n {vdd} 34.05n 0)
vsel_dump5 sel_dump5_source 0 pwl(0 0 34.02n 0 34.07n {vdd})
rsel_out5 sel_out5_source sel_out5 100
rsel_dump5 sel_dump5_source sel_dump5 100
vsel_out6 sel_out6_source 0 pwl(0 {vdd} 38n {vdd} 38.05n 0)
vsel_dump6 sel_dump6_source 0 pwl(0 0 38.02n 0 38.07n {vdd})
rsel_out6 sel_out6_source sel_out6 100
rsel_dump6 sel_dump6_source sel_dump6 100
vsel_out7 sel_out7_source 0 pwl(0 {vdd} 42n {vdd} 42.05n 0)
vsel_dump7 sel_dump7_source 0 pwl(0 0 42.02n 0 42.07n {vdd})
rsel_out7 sel_out7_source sel_out7 100
rsel_dump7 sel_dump7_source sel_dump7 100
vsel_out8 sel_out8_source 0 pwl(0 {vdd} 46n {vdd} 46.05n 0)
vsel_dump8 sel_dump8_source 0 pwl(0 0 46.02n 0 46.07n {vdd})
rsel_out8 sel_out8_source sel_out8 100
rsel_dump8 sel_dump8_source sel_dump8 100
vsel_out9 sel_out9_source 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
vsel_dump9 sel_dump9_source 0 pwl(0 0 50.02n 0 50.07n {vdd})
rsel_out9 sel_out9_source sel_out9 100
rsel_dump9 sel_dump9_source sel_dump9 100
vsel_out10 sel_out10_source 0 pwl(0 {vdd} 54n {vdd} 54.05n 0)
vsel_dump10 sel_dump10_source 0 pwl(0 0 54.02n 0 54.07n {vdd})
rsel_out10 sel_out10_source sel_out10 100
rsel_dump10 sel_dump10_source sel_dump10 100

* raised-cosine weights 9 26 41 53 60 63 60 53 41 26 9, bit b of segment k on use{k}_{b}
xdut vdd 0 lo_ip lo_in lo_qp lo_qn rf_out power_down lo_enable polarity polarity awake
+ high high high high high high low low low low low low
+ sel_out0 sel_dump0 sel_out1 sel_dump1 sel_out2 sel_dump2 sel_out3 sel_dump3 sel_out4 sel_dump4
+ sel_out5 sel_dump5 sel_out6 sel_dump6 sel_out7 sel_dump7 sel_out8 sel_dump8 sel_out9 sel_dump9
+ sel_out10 sel_dump10
+ off on off on off on off on off on off on off on off on off on off on off on
+ on off off on off off off on off on on off on off off on off on on off on off on on off off on on on
+ on on on on on on on off off on on on on on off on off on on on off off on off on off on off on on
+ off on off off on off off
+ off on on off on on on off on off off on off on on off on off off on off on off off on on off off
+ off off off off off off off off on on off off off off off on off on off off off on on off on off on
+ off on off off on off on on off on on
+ modulator_core

* baseband current as the drop across the filter resistor
.csparam flo_cs = {flo}
* Hold the timestep to a 14th of the LO period with trapezoidal integration, as the pulse
* testbench does
.option reltol=2e-3 trtol=14 method=trap
.tran {1/(14*flo)} 58n 0 {1/(14*flo)}
.save v(xdut.xpath_i.dac_out) v(xdut.xpath_i.filtered)

.control
run
let current = v(xdut.xpath_i.dac_out) - v(xdut.xpath_i.filtered)

* average each level over the whole LO periods of the 1.5 ns that end 0.1 ns before the next enable
let window = floor(1.5e-9*flo_cs)/flo_cs
let stop = 13.9e-9
let start = stop - window
meas tran level0 avg current from=$&start to=$&stop
let stop = 17.9e-9
let start = stop - window
meas tran level1 avg current from=$&start to=$&stop
let stop = 21.9e-9
let start = stop - window
meas tran level2 avg current from=$&start to=$&stop
let stop = 25.9e-9
let start = stop - window
meas tran level3 avg current from=$&start to=$&stop
let stop = 29.9e-9
let start = stop - window
meas tran level4 avg current from=$&start to=$&stop
let stop = 33.9e-9
let start = stop - window
meas tran level5 avg current from=$&start to=$&stop
let stop = 37.9e-9
let start = stop - window
meas tran level6 avg current from=$&start to=$&stop
let stop = 41.9e-9
let start = stop - window
meas tran level7 avg current from=$&start to=$&stop
let stop = 45.9e-9
let start = stop - window
meas tran level8 avg current from=$&start to=$&stop
let stop = 49.9e-9
let start = stop - window
meas tran level9 avg current from=$&start to=$&stop
let stop = 53.9e-9
let start = stop - window
meas tran level10 avg current from=$&start to=$&stop
let stop = 57.9e-9
let start = stop - window
meas tran level11 avg current from=$&start to=$&stop
* indexed, because compose would merge a negative level into its neighbour's expression
let measured = vector(12)
let measured[0] = level0
let measured[1] = level1
let measured[2] = level2
let measured[3] = level3
let measured[4] = level4
let measured[5] = level5
let measured[6] = level6
let measured[7] = level7
let measured[8] = level8
let measured[9] = level9
let measured[10] = level10
let measured[11] = level11
compose programmed values 0 9 35 76 129 189 252 312 365 406 432 441

* rms error after the best-fit gain, in % of the fitted peak
let gain = mean(measured*programmed)/mean(programmed*programmed)
let residual = measured - gain*programmed
let rms_error_pct = 100*sqrt(mean(residual*residual))/(gain*441)
let offset_pct = 100*level0/(gain*441)
echo "offset_pct = $&offset_pct"
echo "rms_error_pct = $&rms_error_pct"
.endc

.end
