path currents at each code and the baseband pole, LO parked

* supplies; the LO is static and every mixer switch parked on
vdd vdd 0 {vdd}
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
rlo_enable lo_enable 0 1k
rload rf_out 0 50

* awake, polarity 0
rpower_down power_down 0 1k
rpolarity polarity 0 1k

* one swept state source sets the codes and the steering
* state 0: code 63, full scale; 1: code 63, one weight-1 unit; 2, 3, 4: codes 32, 16, 8;
* 5, 6: codes 2 and 1, in the low range with bits 3 to 5 low
* The levels ramp between states, so each point of the sweep starts close to the last.
vstate state 0 0

* amplitude code bits through 1 kohm, shared by both paths
bbit0 bit0_source 0 v = pwl(v(state), 0, {vddd}, 1, {vddd}, 2, 0, 5, 0, 6, {vddd})
bbit1 bit1_source 0 v = pwl(v(state), 0, {vddd}, 1, {vddd}, 2, 0, 4, 0, 5, {vddd}, 6, 0)
bbit2 bit2_source 0 v = pwl(v(state), 0, {vddd}, 1, {vddd}, 2, 0, 6, 0)
bbit3 bit3_source 0 v = pwl(v(state), 0, {vddd}, 1, {vddd}, 2, 0, 3, 0, 4, {vddd}, 5, 0, 6, 0)
bbit4 bit4_source 0 v = pwl(v(state), 0, {vddd}, 1, {vddd}, 2, 0, 3, {vddd}, 4, 0, 6, 0)
bbit5 bit5_source 0 v = pwl(v(state), 0, {vddd}, 2, {vddd}, 3, 0, 6, 0)
rbit0 bit0_source bit0 1k
rbit1 bit1_source bit1 1k
rbit2 bit2_source bit2 1k
rbit3 bit3_source bit3 1k
rbit4 bit4_source bit4 1k
rbit5 bit5_source bit5 1k

* steering gates through 100 ohm: segment 0 and bit 0 of segment 0 apart from the rest
* A steering PMOS conducts with its gate low. The unit state steers every other segment
* and every other bit to vss.
von_first on_first_source 0 0
voff_first off_first_source 0 {vdd}
vuse_unit use_unit_source 0 0
vdrop_unit drop_unit_source 0 {vdd}
bon_rest on_rest_source 0 v = pwl(v(state), 0, 0, 1, {vdd}, 2, 0, 6, 0)
boff_rest off_rest_source 0 v = pwl(v(state), 0, {vdd}, 1, 0, 2, {vdd}, 6, {vdd})
buse_rest use_rest_source 0 v = pwl(v(state), 0, 0, 1, {vdd}, 2, 0, 6, 0)
bdrop_rest drop_rest_source 0 v = pwl(v(state), 0, {vdd}, 1, 0, 2, {vdd}, 6, {vdd})
ron_first on_first_source on_first 100
roff_first off_first_source off_first 100
ron_rest on_rest_source on_rest 100
roff_rest off_rest_source off_rest 100
ruse_unit use_unit_source use_unit 100
rdrop_unit drop_unit_source drop_unit 100
ruse_rest use_rest_source use_rest 100
rdrop_rest drop_rest_source drop_rest 100

* modulator core with separate steering nets for the unit
.subckt unit_core vdd vss lo_ip lo_in lo_qp lo_qn rf_out power_down lo_enable polarity_i polarity_q
+ code0 code1 code2 code3 code4 code5 on_first off_first on_rest off_rest
+ use_unit drop_unit use_rest drop_rest
xcore vdd vss lo_ip lo_in lo_qp lo_qn rf_out power_down lo_enable polarity_i polarity_q analog_awake
+ code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5
+ on_first off_first on_rest off_rest on_rest off_rest on_rest off_rest on_rest off_rest on_rest
+ off_rest on_rest off_rest on_rest off_rest on_rest off_rest on_rest off_rest on_rest off_rest
+ on_first off_first on_rest off_rest on_rest off_rest on_rest off_rest on_rest off_rest on_rest
+ off_rest on_rest off_rest on_rest off_rest on_rest off_rest on_rest off_rest on_rest off_rest
+ use_unit use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest
+ use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest
+ use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest
+ use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest
+ use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest
+ use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest use_rest
+ drop_unit drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest
+ drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest
+ drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest
+ drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest
+ drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest
+ drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest
+ drop_rest drop_rest drop_rest drop_rest drop_rest drop_rest
+ modulator_core
.ends unit_core

xdut vdd 0 lo_ip lo_in lo_qp lo_qn rf_out power_down lo_enable polarity polarity
+ bit0 bit1 bit2 bit3 bit4 bit5 on_first off_first on_rest off_rest
+ use_unit drop_unit use_rest drop_rest unit_core

* filter resistor replica at the path's full-scale current, to turn its drop into a current
xreplica replica_in replica_out 0 rppd w=4u l=2.8u b=0
ireplica 0 replica_in 0.5m
vreplica replica_out 0 0.15

* AC current into each DAC output, one path at a time
iac_i 0 xdut.xcore.xpath_i.dac_out dc 0 ac 1
iac_q 0 xdut.xcore.xpath_q.dac_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* baseband pole of each path around the full-scale point, mixer parked
ac dec 10 1meg 100g
let magnitude = mag(v(xdut.xcore.xpath_i.dac_out))
wrdata pole_i.txt magnitude
alter @iac_i[acmag] = 0
alter @iac_q[acmag] = 1
ac dec 10 1meg 100g
let magnitude = mag(v(xdut.xcore.xpath_q.dac_out))
wrdata pole_q.txt magnitude

* every state in one sweep, each point starting from the last
dc vstate 0 6 0.1
let drop_i = v(xdut.xcore.xpath_i.dac_out) - v(xdut.xcore.xpath_i.filtered)
let drop_q = v(xdut.xcore.xpath_q.dac_out) - v(xdut.xcore.xpath_q.filtered)
let replica_ohm = (v(replica_in) - v(replica_out))/0.5m
let supply = v(vdd)
wrdata currents.txt drop_i drop_q replica_ohm supply
echo model_deck_complete
.endc

.end
