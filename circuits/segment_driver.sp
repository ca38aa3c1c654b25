* segment_driver: steering gate drive for one segment

.subckt segment_driver vdd vss analog_awake enable_i enable_q weight0 weight1 weight2 weight3 weight4 weight5
+ sel_out_i sel_dump_i sel_out_q sel_dump_q use0 use1 use2 use3 use4 use5 drop0 drop1 drop2 drop3 drop4 drop5

* Each channel restores one logic input with a NAND gated by analog_awake. In the enable
* channels a cross-coupled NOR pair then drives the two gates of the segment's steering pair.
* The gate going low always leads the one going high, so both devices overlap on at both edges
* and the segment node never floats. The NAND output sits at vdd in sleep, so a logic input at
* vddd below vdd leaks no current, and every pair steers to vss.

* enable channels
* NOR pull-ups of 2 um in series drive about 45 fF of steering gate and wire in near 60 ps
* path_i
xpath_i_nand_x path_i_low enable_i path_i_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_i_nand_a path_i_mid analog_awake vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_i_nand_px path_i_low enable_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_i_nand_pa path_i_low analog_awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_i_inv_n path_i_high path_i_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_i_inv_p path_i_high path_i_low vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpath_i_on_n1 sel_out_i path_i_high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_i_on_n2 sel_out_i sel_dump_i vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_i_on_p1 path_i_on_mid sel_dump_i vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpath_i_on_p2 sel_out_i path_i_high path_i_on_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpath_i_off_n1 sel_dump_i path_i_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_i_off_n2 sel_dump_i sel_out_i vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_i_off_p1 path_i_off_mid sel_out_i vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpath_i_off_p2 sel_dump_i path_i_low path_i_off_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* path_q
xpath_q_nand_x path_q_low enable_q path_q_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_q_nand_a path_q_mid analog_awake vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_q_nand_px path_q_low enable_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_q_nand_pa path_q_low analog_awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_q_inv_n path_q_high path_q_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_q_inv_p path_q_high path_q_low vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpath_q_on_n1 sel_out_q path_q_high vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_q_on_n2 sel_out_q sel_dump_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_q_on_p1 path_q_on_mid sel_dump_q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpath_q_on_p2 sel_out_q path_q_high path_q_on_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpath_q_off_n1 sel_dump_q path_q_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_q_off_n2 sel_dump_q sel_out_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpath_q_off_p1 path_q_off_mid sel_out_q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpath_q_off_p2 sel_dump_q path_q_low path_q_off_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* weight channels, each driving the bit pairs of both paths (about 35 fF a line)
* The weights change only when a waveform is loaded, one cycle before its first enable,
* while every segment is steered to vss, so a NAND drives the use gates directly and an
* inverter the drop gates. The pair may be both off for a few tens of ps at that edge.
* 1 um devices settle a use line in about 0.25 ns at ss_1v08_m40c, inside that cycle.
* bit0
xbit0_nand_x use0 weight0 bit0_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit0_nand_a bit0_mid analog_awake vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit0_nand_px use0 weight0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit0_nand_pa use0 analog_awake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit0_inv_n drop0 use0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit0_inv_p drop0 use0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit1
xbit1_nand_x use1 weight1 bit1_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit1_nand_a bit1_mid analog_awake vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit1_nand_px use1 weight1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit1_nand_pa use1 analog_awake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit1_inv_n drop1 use1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit1_inv_p drop1 use1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit2
xbit2_nand_x use2 weight2 bit2_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit2_nand_a bit2_mid analog_awake vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit2_nand_px use2 weight2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit2_nand_pa use2 analog_awake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit2_inv_n drop2 use2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit2_inv_p drop2 use2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit3
xbit3_nand_x use3 weight3 bit3_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit3_nand_a bit3_mid analog_awake vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit3_nand_px use3 weight3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit3_nand_pa use3 analog_awake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit3_inv_n drop3 use3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit3_inv_p drop3 use3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit4
xbit4_nand_x use4 weight4 bit4_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit4_nand_a bit4_mid analog_awake vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit4_nand_px use4 weight4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit4_nand_pa use4 analog_awake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit4_inv_n drop4 use4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit4_inv_p drop4 use4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit5
xbit5_nand_x use5 weight5 bit5_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit5_nand_a bit5_mid analog_awake vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit5_nand_px use5 weight5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit5_nand_pa use5 analog_awake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit5_inv_n drop5 use5 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit5_inv_p drop5 use5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates, steering lines across both paths
cwire_sel_out_i sel_out_i vss 10f
cwire_sel_dump_i sel_dump_i vss 10f
cwire_sel_out_q sel_out_q vss 10f
cwire_sel_dump_q sel_dump_q vss 10f
cwire_use0 use0 vss 20f
cwire_drop0 drop0 vss 20f
cwire_use1 use1 vss 20f
cwire_drop1 drop1 vss 20f
cwire_use2 use2 vss 20f
cwire_drop2 drop2 vss 20f
cwire_use3 use3 vss 20f
cwire_drop3 drop3 vss 20f
cwire_use4 use4 vss 20f
cwire_drop4 drop4 vss 20f
cwire_use5 use5 vss 20f
cwire_drop5 drop5 vss 20f

.ends segment_driver
