* envelope_dac: symmetric segmented envelope DAC, one path

.subckt envelope_dac vdd vss analog_awake vbp polarity out filtered bb_p bb_n
+ sel_out0 sel_dump0 sel_out1 sel_dump1 sel_out2 sel_dump2 sel_out3 sel_dump3 sel_out4 sel_dump4
+ sel_out5 sel_dump5 sel_out6 sel_dump6 sel_out7 sel_dump7 sel_out8 sel_dump8 sel_out9 sel_dump9
+ sel_out10 sel_dump10
+ use0_0 use0_1 use0_2 use0_3 use0_4 use0_5 use1_0 use1_1 use1_2 use1_3 use1_4 use1_5 use2_0 use2_1
+ use2_2 use2_3 use2_4 use2_5 use3_0 use3_1 use3_2 use3_3 use3_4 use3_5 use4_0 use4_1 use4_2 use4_3
+ use4_4 use4_5 use5_0 use5_1 use5_2 use5_3 use5_4 use5_5 use6_0 use6_1 use6_2 use6_3 use6_4 use6_5
+ use7_0 use7_1 use7_2 use7_3 use7_4 use7_5 use8_0 use8_1 use8_2 use8_3 use8_4 use8_5 use9_0 use9_1
+ use9_2 use9_3 use9_4 use9_5 use10_0 use10_1 use10_2 use10_3 use10_4 use10_5
+ drop0_0 drop0_1 drop0_2 drop0_3 drop0_4 drop0_5 drop1_0 drop1_1 drop1_2 drop1_3 drop1_4 drop1_5
+ drop2_0 drop2_1 drop2_2 drop2_3 drop2_4 drop2_5 drop3_0 drop3_1 drop3_2 drop3_3 drop3_4 drop3_5
+ drop4_0 drop4_1 drop4_2 drop4_3 drop4_4 drop4_5 drop5_0 drop5_1 drop5_2 drop5_3 drop5_4 drop5_5
+ drop6_0 drop6_1 drop6_2 drop6_3 drop6_4 drop6_5 drop7_0 drop7_1 drop7_2 drop7_3 drop7_4 drop7_5
+ drop8_0 drop8_1 drop8_2 drop8_3 drop8_4 drop8_5 drop9_0 drop9_1 drop9_2 drop9_3 drop9_4 drop9_5
+ drop10_0 drop10_1 drop10_2 drop10_3 drop10_4 drop10_5

* sub-DACs, one per segment, summing at out
* segment k is enabled on the k-th clock edge of a pulse and weighted by the envelope's derivative there
xsegment0 vdd vss vbp out sel_out0 sel_dump0 use0_0 use0_1 use0_2 use0_3 use0_4 use0_5 drop0_0 drop0_1 drop0_2 drop0_3 drop0_4 drop0_5 subdac
xsegment1 vdd vss vbp out sel_out1 sel_dump1 use1_0 use1_1 use1_2 use1_3 use1_4 use1_5 drop1_0 drop1_1 drop1_2 drop1_3 drop1_4 drop1_5 subdac
xsegment2 vdd vss vbp out sel_out2 sel_dump2 use2_0 use2_1 use2_2 use2_3 use2_4 use2_5 drop2_0 drop2_1 drop2_2 drop2_3 drop2_4 drop2_5 subdac
xsegment3 vdd vss vbp out sel_out3 sel_dump3 use3_0 use3_1 use3_2 use3_3 use3_4 use3_5 drop3_0 drop3_1 drop3_2 drop3_3 drop3_4 drop3_5 subdac
xsegment4 vdd vss vbp out sel_out4 sel_dump4 use4_0 use4_1 use4_2 use4_3 use4_4 use4_5 drop4_0 drop4_1 drop4_2 drop4_3 drop4_4 drop4_5 subdac
xsegment5 vdd vss vbp out sel_out5 sel_dump5 use5_0 use5_1 use5_2 use5_3 use5_4 use5_5 drop5_0 drop5_1 drop5_2 drop5_3 drop5_4 drop5_5 subdac
xsegment6 vdd vss vbp out sel_out6 sel_dump6 use6_0 use6_1 use6_2 use6_3 use6_4 use6_5 drop6_0 drop6_1 drop6_2 drop6_3 drop6_4 drop6_5 subdac
xsegment7 vdd vss vbp out sel_out7 sel_dump7 use7_0 use7_1 use7_2 use7_3 use7_4 use7_5 drop7_0 drop7_1 drop7_2 drop7_3 drop7_4 drop7_5 subdac
xsegment8 vdd vss vbp out sel_out8 sel_dump8 use8_0 use8_1 use8_2 use8_3 use8_4 use8_5 drop8_0 drop8_1 drop8_2 drop8_3 drop8_4 drop8_5 subdac
xsegment9 vdd vss vbp out sel_out9 sel_dump9 use9_0 use9_1 use9_2 use9_3 use9_4 use9_5 drop9_0 drop9_1 drop9_2 drop9_3 drop9_4 drop9_5 subdac
xsegment10 vdd vss vbp out sel_out10 sel_dump10 use10_0 use10_1 use10_2 use10_3 use10_4 use10_5 drop10_0 drop10_1 drop10_2 drop10_3 drop10_4 drop10_5 subdac

* carrier sign, after the baseband filter
* The filter sits between out and filtered, so the switch's source is the mixer input
* near 0.15 V and keeps its gate drive at ss_1v08_m40c.
xpolarity vdd vss analog_awake polarity filtered bb_p bb_n polarity_switch


.ends envelope_dac
