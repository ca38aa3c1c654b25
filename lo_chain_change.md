# LO chain: split-gate stages with a corner-shaped bias

Each of the two stages (input stage and output driver) now drives its NMOS and its PMOS gate through separate MIM capacitors, and the two gates are biased apart instead of both sitting at the stage's own trip point. Each gate is biased through two rppd resistors, about 12 kohm from a bias node and about 24 kohm from the stage output, so two thirds of its DC level comes from the bias and one third from the output, which keeps the output centred on its trip point. The bias nodes come from a small generator in each chain: an NMOS and a PMOS diode fed through 33 um of rppd, and a self-biased trip point replica whose current is mirrored out of both diodes. Resizing alone was tried first and topped out near 40 to 50% of vdd at ss_1v08_m40c and 8 GHz with the duty cycle in range, because scaling a self-loaded stage does not raise its gain.

The reason is the bias point at the slow cold corner. There an NMOS at 0.54 V carries 1.5 uA/um (5 uA/um at 0.6 V, 20 at 0.7 V, 49 at 0.8 V) and the PMOS is similar, so a self-biased inverter sits with both devices at threshold. Its small-signal gain at 8 GHz is about 0.4, and the 0.37 V LO amplitude at the input gate drives the devices only near its peaks, so the swing shrinks from stage to stage. With ideal bias sources, a 7.5/12 driver with a 0.3 V drive went from 43% to 85% of vdd as the gate spread grew from 0 to 0.2 V. A fixed spread costs crowbar current at typical and fast corners, where the devices already overlap by about 0.3 and 0.6 V. The replica's current rises steeply with that overlap (its trip point of 0.55, 0.61 and 0.68 V gives about 2, 20 and 70 uA per um of NMOS at ss, tt and ff), and the steal removes most of the diode current at typical and fast corners.

Hand figures and first results (schematic, two chains with a mixer, filter resistors and transformer as in lo_startup):

| Quantity | ss_1v08_m40c | tt_1v20_25c | ff_1v32_85c |
|---|---|---|---|
| Stage trip point (V) | 0.52 | 0.58 | 0.65 |
| Input stage NMOS gate bias (V) | 0.66 | 0.64 | 0.58 |
| Input stage PMOS gate bias (V) | 0.41 | 0.55 | 0.74 |
| Chain power, awake, LO static (mW) | 0.39 | 0.88 | 1.26 |

Drains are split in two fingers, which cuts the drain junction area from 0.34 W to 0.19 W. The gate node carries about 26 fF of mixer gates, 10 fF of wire and about 15 fF of driver. The chain draws about 1.2 mW at tt_1v20_25c and 5.6 GHz, close to the 1.2 mW share, and the bias generator takes about 0.08 mW of it. The mismatch spread of the I to Q phase rises from 0.86 to about 1.5 degrees (sigma, 30 samples at 8 GHz), mostly from the small bias devices (0.7 degrees with their mismatch switched off).
