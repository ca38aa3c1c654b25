* LO buffer chain

.subckt lo_buffer vdd vss lo analog_sleep analog_awake lo_enable gate
Xchain vdd vss lo analog_sleep analog_awake lo_enable gate stage stage gate lo_chain
.ends lo_buffer

* Each stage's feedback resistors meet at a return port, so that a testbench
* can open either loop between the stage output and its return.
.subckt lo_chain vdd vss lo analog_sleep analog_awake lo_enable gate stage_return stage gate_return

* Each stage drives its NMOS and its PMOS gate through separate capacitors,
* and the gates are biased apart. A self-biased inverter sits at its trip point,
* where at ss_1v08_m40c both devices carry about 1.5 uA/um, and its gain at
* 8 GHz was about 0.4 there.

* Gate bias
* The diodes are fed through resistors, so bias_n sits near 0.72 V and bias_p
* near 0.36 V at ss_1v08_m40c, about 0.18 V either side of the trip point.
* The trip point replica's current rises tenfold from ss_1v08_m40c to
* tt_1v20_25c, and its mirrors take most of the diodes' feed there, which
* brings the biases back to within 0.1 V of the trip point and saves crowbar
* current at typical and fast corners.
* 0.3/0.13 at the stages' length, so that it follows their threshold with little current
Xbias_n bias_n bias_n bias_foot vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* 33 um of rppd, about 17 kohm, feeds about 20 uA at ss_1v08_m40c
Xbias_n_feed feed_top bias_n vss rppd w=0.5u l=33u b=0
* 0.52/0.13, the stages' PMOS to NMOS ratio
Xbias_p bias_p bias_p vdd vdd sg13_lv_pmos w=0.52u l=0.13u as=0.18p ad=0.18p ps=1.72u pd=1.72u
* Same resistor as the NMOS feed
Xbias_p_feed bias_p bias_p_switch vss rppd w=0.5u l=33u b=0
* Trip point replica, same sizes as the diodes
Xtrip_n trip trip bias_foot vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xtrip_p trip trip vdd vdd sg13_lv_pmos w=0.52u l=0.13u as=0.18p ad=0.18p ps=1.72u pd=1.72u
* 2.8 times the replica, which leaves bias_n 0.06 V above and bias_p 0.08 V
* below the trip point at tt_1v20_25c
Xsteal_n bias_n trip bias_foot vss sg13_lv_nmos w=0.84u l=0.13u as=0.29p ad=0.29p ps=2.36u pd=2.36u
Xsteal_p bias_p trip vdd vdd sg13_lv_pmos w=1.44u l=0.13u as=0.49p ad=0.49p ps=3.56u pd=3.56u
* 96 fF each holds the biases against the LO current through the gate resistors
Xbias_n_hold bias_n vss cap_cmim w=8u l=8u
Xbias_p_hold vdd bias_p cap_cmim w=8u l=8u

* Bias sleep
* The switches open every bias branch. bias_p floats up to vdd, where the LO riding on
* the PMOS gates stays within 0.4 V of their sources. At vdd, bias_n would carry the LO
* on the input stage's NMOS gate past the kit's 1.6 V at 1.32 V, so a PMOS diode holds
* it one subthreshold Vsg under vdd on about 0.6 uA. The input stage's NMOS feedback
* and the driver's NMOS bias resistor open, so no current flows into bias_n.
* 4/0.13 carries the three NMOS branches with a few mV of drop
Xbias_footer bias_foot analog_awake vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2/0.13, small against 17 kohm
Xbias_p_sleep bias_p_switch analog_awake vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4/0.13 drops under 20 mV of the feed
Xbias_n_header feed_top analog_sleep vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.5/0.13 only passes the sink current
Xsleep_switch sleep_top analog_awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 8/0.13 drops 0.21 V at ff_1v32_85c and 0.48 V at ss_1v32_m40c
Xsleep_diode bias_n bias_n sleep_top vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 0.15/40 sinks 0.5 to 0.7 uA
Xsleep_sink bias_n analog_sleep vss vss sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Input coupling
* Every coupling capacitor has its bottom plate on the driven side, so that the
* plate's parasitic does not divide the gate swing.
* 15 x 15 um, about 340 fF each, gives each gate about 89% of the source's 0.8 V
Xcouple_n input_n lo cap_cmim w=15u l=15u
Xcouple_p input_p lo cap_cmim w=15u l=15u
Cwire_lo lo vss 10f

* Input stage
* Two fingers halve the drain junction on the stage node.
* 11.6/19.6 swings the stage node from 0.06 to 0.98 V at 8 GHz and ss_1v08_m40c
Xinput_n stage input_n input_foot vss sg13_lv_nmos w=11.6u l=0.13u ng=2 as=3.94p ad=2.2p ps=24.56u pd=12.36u
Xinput_p stage input_p vdd vdd sg13_lv_pmos w=19.6u l=0.13u ng=2 as=6.66p ad=3.72p ps=40.56u pd=20.36u
* 22 um of rppd (about 11 kohm) from each bias
Xinput_bias_n bias_n input_n vss rppd w=0.5u l=22u b=0
Xinput_bias_p bias_p input_p vss rppd w=0.5u l=22u b=0
* 46 um (about 24 kohm) of output feedback, a third of the gate bias
* The NMOS gate's feedback opens at its middle in sleep, because the stage node
* sits at vdd there and would pull bias_n up through it.
Xinput_fb_n stage_return input_fb_near vss rppd w=0.5u l=23u b=0
Xinput_fb_n_far input_fb_far input_n vss rppd w=0.5u l=23u b=0
Xinput_fb_p stage_return input_p vss rppd w=0.5u l=46u b=0
Cwire_stage stage vss 3f

* Input stage sleep
* The footer opens the stage and the pull-up holds the stage node at vdd while the
* chain is asleep or parked. A parked stage holds still, so that the driver's NMOS
* gate, which then rests at vdd, carries no swing.
* 23u, twice the stage's NMOS, so the footer costs little drive
Xinput_footer input_foot running vss vss sg13_lv_nmos w=23u l=0.13u ng=2 as=7.82p ad=4.37p ps=47.36u pd=23.76u
* Only holds the stage node
Xinput_sleep stage running vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Enable gate
* lo_enable arrives on vddd. Its NAND with analog_awake sits at vdd in sleep, so
* the PMOS that sees lo_enable never carries current there.
* Static signals, so minimum useful size
Xenable_na parked lo_enable enable_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xenable_nb enable_stack analog_awake vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xenable_pa parked lo_enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xenable_pb parked analog_awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2/0.13 holds running against the LO that both footers couple into it
Xrunning_n running parked vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrunning_p running parked vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Driver coupling
* 9.5 x 9.5 um, about 135 fF each, passes about 90% of the stage swing
Xdriver_couple_n driver_n stage cap_cmim w=9.5u l=9.5u
Xdriver_couple_p driver_p stage cap_cmim w=9.5u l=9.5u

* Output driver
* 8.4/13.8 swings two 8/0.13 mixer gates over 91% of vdd at 8 GHz and
* ss_1v08_m40c, and over 81% with 12/0.13 switches
Xdriver_n gate driver_n driver_foot vss sg13_lv_nmos w=8.4u l=0.13u ng=2 as=2.86p ad=1.6p ps=18.16u pd=9.16u
Xdriver_p gate driver_p vdd vdd sg13_lv_pmos w=13.8u l=0.13u ng=2 as=4.69p ad=2.62p ps=28.96u pd=14.56u
* 19 um (about 10 kohm) from each bias
* The NMOS bias opens while the chain is parked or asleep, and the feedback from the
* parked output then holds the NMOS gate at vdd. Held there, it starts high enough
* that the stage's fall at the start cannot pull it 1.6 V under the output. 4/0.13
* passes bias_n with its source near 0.5 to 0.8 V.
Xdriver_bias_n driver_bias driver_n vss rppd w=0.5u l=19u b=0
Xdriver_bias_switch driver_bias parked bias_n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdriver_bias_p bias_p driver_p vss rppd w=0.5u l=19u b=0
* 42 um (about 22 kohm) of output feedback, which centres the gate swing
Xdriver_fb_n gate_return driver_n vss rppd w=0.5u l=42u b=0
Xdriver_fb_p gate_return driver_p vss rppd w=0.5u l=42u b=0
Cwire_gate gate vss 10f

* Input feedback sleep
* The switch sits halfway along the resistor, where the LO is filtered out, so its
* capacitance loads neither the stage node nor the NMOS gate. A 2/0.13 pair is 1 to
* 3 kohm near vdd/2 at typical and fast, and 60 kohm at ss_1v08_m40c, where the
* weaker feedback still leaves the gate's duty cycle within 50 to 52 %.
Xinput_close_n input_fb_near analog_awake input_fb_far vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinput_close_p input_fb_near analog_sleep input_fb_far vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Park
* The footer opens the driver and the pull-up holds gate at vdd.
* 21u, 2.5 times the driver's NMOS
Xdriver_footer driver_foot running vss vss sg13_lv_nmos w=21u l=0.13u ng=2 as=7.14p ad=3.99p ps=43.36u pd=21.76u
* 2u holds gate above 96% of vdd with the LO static and 92% with it running,
* against about 35 uA that the driver's bias resistors draw from gate
Xdriver_park gate running vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends lo_chain
