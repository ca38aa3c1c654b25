* polarity_switch: carrier sign of one path

.subckt polarity_switch vdd vss analog_awake polarity in bb_p bb_n

* restore polarity on vdd
* The NAND output sits at vdd in sleep, so a low vddd on polarity leaks no current.
* Each output drives a 40 um switch gate, about 60 fF plus 20 fF of wiring. The switches
* must turn over before the next enable (one cycle in the sequencer, 0.5 ns in the phase
* testbench), or the DAC charges the filter capacitor while both are off and the next state
* comes out too large.
* These sizes take select_n to 90% in 0.32 ns at ss_1v08_m40c on the extracted array, where
* 0.5 um devices took 2.2 ns.
xnand_p select_p polarity mid vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnand_a mid analog_awake vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnand_pp select_p polarity vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnand_pa select_p analog_awake vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* local complement
xinv_n select_n select_p vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xinv_p select_n select_p vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* switches
* 40 um in eight fingers of 5 um drops about 15 mV at 0.5 mA at ss_1v08_m40c with its
* source at the mixer input near 0.15 V
xswitch_p bb_p select_p in vss sg13_lv_nmos w=40u l=0.13u ng=8 as=4.75p ad=3.8p ps=28.5u pd=22.8u
xswitch_n bb_n select_n in vss sg13_lv_nmos w=40u l=0.13u ng=8 as=4.75p ad=3.8p ps=28.5u pd=22.8u


.ends polarity_switch
