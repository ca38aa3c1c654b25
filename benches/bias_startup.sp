bias_startup: bias core start-up from a supply ramp and from power-down release

* Stand in for the gate line with 11 arrays of 63 sub-DAC units
* The drains return through a resistor near the segment node level, so the units
* carry their share of the 0.5 mA path current and load vbp with their real Cgd.
.subckt gate_line vdd vss vbp
x0 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
x1 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
x2 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
x3 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
x4 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
x5 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
x6 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
x7 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
x8 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
x9 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
x10 segment vbp vdd vdd sg13_lv_pmos w=31.5u l=0.3u ng=63 as=6.06p ad=6.06p ps=56.24u pd=56.24u
xreturn segment vss vss rppd w=2u l=3.8u b=0
cwire vbp vss 200f
.ends gate_line

* Select the case
* The two cases share one circuit and run one after the other, because an
* unpowered copy and a sleeping copy in one deck defeat the operating point at ss.
.param ramp=1
vddd vddd 0 {vddd}
vsupply_bias vdd_bias 0 pwl(0 {vdd*(1-ramp)} 100n {vdd})
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 100n {vdd})
vrelease release 0 pulse({vddd*(1-ramp)} 0 20n 50p 50p 1 2)
xrelease power_down release vddd 0 sg13g2_buf_1

* Load the bias with both amplitude DACs at code 63
xbias vdd_bias 0 power_down analog_sleep analog_awake ibias_i ibias_q bias
xdac_i vdd 0 ibias_i analog_awake code code code code code code vbp_i amplitude_dac
xdac_q vdd 0 ibias_q analog_awake code code code code code code vbp_q amplitude_dac
xline_i vdd 0 vbp_i gate_line
xline_q vdd 0 vbp_q gate_line
xcode code vddd vddd 0 sg13g2_buf_1

.control
save i(vsupply_bias)

* Ramp the supply in 100 ns with power_down low
alterparam ramp=1
reset
tran 0.1n 300n
meas tran core_ramp avg i(vsupply_bias) from=280n to=300n
let ramp_ua = -core_ramp*1e6
echo "core_ramp_ua = $&ramp_ua"

* Time from the start of the ramp to 1% of settled current
* A core that never starts settles at leakage and meets its 1% band at once, so its
* time is given as the 280 ns that the run lasts, a lower bound that fails the row.
let ramp_ns = 280
if ramp_ua > 5
  let ramp_error = abs(i(vsupply_bias) - core_ramp)/abs(core_ramp)
  meas tran ramp_settled when ramp_error=0.01 fall=last
  let ramp_ns = ramp_settled*1e9
end
echo "startup_ramp_ns = $&ramp_ns"
set ramp_result = "$&ramp_ns"

* Release power_down at 20 ns with the supply up
alterparam ramp=0
reset
tran 0.1n 300n
meas tran core_release avg i(vsupply_bias) from=280n to=300n
let release_ua = -core_release*1e6
echo "core_release_ua = $&release_ua"

* Time from the release to 1% of settled current, or the run's 280 ns if it never starts
let release_ns = 280
if release_ua > 5
  let release_error = abs(i(vsupply_bias) - core_release)/abs(core_release)
  meas tran release_settled when release_error=0.01 fall=last
  let release_ns = (release_settled - 20n)*1e9
end
echo "startup_release_ns = $&release_ns"

* Report the worse case, carrying the ramp figure over from its own plot
let ramp_ns = $ramp_result
if ramp_ns > release_ns
  let startup_ns = ramp_ns
else
  let startup_ns = release_ns
end
echo "startup_ns = $&startup_ns"
.endc

.end
