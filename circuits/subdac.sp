* subdac: one segment of the envelope DAC

.subckt subdac vdd vss vbp out sel_out sel_dump use0 use1 use2 use3 use4 use5 drop0 drop1 drop2 drop3 drop4 drop5

* unit sources, bit b is one device of 2^b units
* unit 0.5/0.3 um (0.15 um2): sigma(Vt) near 6 mV, Vdsat near 0.12 V at 0.72 uA at ss_1v08_m40c
xunit0 unit0 vbp vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xunit1 unit1 vbp vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xunit2 unit2 vbp vdd vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit3 unit3 vbp vdd vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 8 and 16 um split into 4 um fingers, because single fingers over about 16 um jump in Vt in the kit's model
xunit4 unit4 vbp vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=1.52p ad=0.76p ps=9.36u pd=4.38u
xunit5 unit5 vbp vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=2.28p ad=1.52p ps=13.4u pd=8.76u

* bit steering, use side to the segment node
* every steering device sits in one n-well tied to the segment node, because body effect
* from a well at vdd would raise |Vt| by over 0.1 V and eat the unit source's headroom
* triode at the segment node level; width doubles per bit from bit 2 up, so bit 5 drops about 90 mV at ss_1v08_m40c
xuse0 segment use0 unit0 segment sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuse1 segment use1 unit1 segment sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuse2 segment use2 unit2 segment sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xuse3 segment use3 unit3 segment sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xuse4 segment use4 unit4 segment sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xuse5 segment use5 unit5 segment sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bit steering, drop side to vss
* same sizes as the use side, so the unit drain moves little when a weight changes
xdrop0 vss drop0 unit0 segment sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdrop1 vss drop1 unit1 segment sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdrop2 vss drop2 unit2 segment sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrop3 vss drop3 unit3 segment sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrop4 vss drop4 unit4 segment sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrop5 vss drop5 unit5 segment sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* segment steering pair, the cascode of the segment
* 24 um in four fingers keeps it in weak inversion at 45 uA: |Vgs| 0.58 V at ss_1v08_m40c
xsel out sel_out segment segment sg13_lv_pmos w=24u l=0.13u ng=4 as=3.42p ad=2.28p ps=20.1u pd=13.1u
* matched to the output side so the segment node holds its level when the segment is disabled
xdump vss sel_dump segment segment sg13_lv_pmos w=24u l=0.13u ng=4 as=3.42p ad=2.28p ps=20.1u pd=13.1u


.ends subdac
