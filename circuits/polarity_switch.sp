* polarity_switch: carrier sign of one path

.subckt polarity_switch vdd vss analog_awake polarity in bb_p bb_n

* restore polarity on vdd
* The NAND output sits at vdd in sleep, so a low vddd on polarity leaks no current.
* Near-minimum devices serve, because each output drives one switch gate (about 25 fF)
* and the polarity only changes between pulses, when no DAC current flows.
xnand_p select_p polarity mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnand_a mid analog_awake vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnand_pp select_p polarity vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnand_pa select_p analog_awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* local complement
xinv_n select_n select_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_p select_n select_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switches
* 40 um in eight fingers of 5 um drops about 15 mV at 0.5 mA at ss_1v08_m40c with its
* source at the mixer input near 0.15 V
xswitch_p bb_p select_p in vss sg13_lv_nmos w=40u l=0.13u ng=8 as=4.75p ad=3.8p ps=28.5u pd=22.8u
xswitch_n bb_n select_n in vss sg13_lv_nmos w=40u l=0.13u ng=8 as=4.75p ad=3.8p ps=28.5u pd=22.8u


.ends polarity_switch
