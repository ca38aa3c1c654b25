* baseband_filter: shaping pole between DAC and polarity switch

.subckt baseband_filter vss in out

* shunt capacitor at the DAC output
* 1.35 pF against about 190 ohm of rppd plus the switch and mixer input resistance puts the pole near 0.4 GHz
xcap in vss cap_cmim w=30u l=30u

* series resistor toward the polarity switch
* 4 um wide for 0.5 mA; 2.8 um long gives about 190 ohm with the contact heads at tt
xres in out vss rppd w=4u l=2.8u b=0

* wire estimate
cwire_out out vss 10f

.ends baseband_filter
