# Design notes

Each entry is a failure met while the design was built, with its cause and its fix. Figures are from schematic runs at tt_1v20_25c unless a corner is named.

## Envelope DAC

**Wide single-finger PMOS jumped in threshold.** A sweep of the segment steering device at 91 uA gave |Vgs| of 0.56 V at 16 um but 0.67 V at 32 um, with Vth rising from 0.44 V to 0.54 V. The kit's model bins a single finger wider than about 16 um differently. Every device above 8 um is now split into fingers of 8 um or less (ng), which gives 0.52 V at 24 um in four fingers.

**Body effect took the unit source's headroom.** With the steering devices' wells at vdd, their sources sit 0.5 to 0.7 V below the well and |Vt| rises by over 0.1 V. Every steering device of a segment now sits in one n-well tied to the segment node, so the segment node is 0.52 V at tt and 0.62 V at ss_1v08_m40c.

**Bit steering dropped 180 mV at bit 5.** A 2 um use device carried 46 uA near the edge of triode and left the unit drain at 0.70 V. The use and drop devices now double in width from bit 2 up (4 um at bit 5), which leaves 115 mV and 0.35 V across the unit source at ss_1v08_m40c.

**The NMOS polarity switch could not pass the DAC current with the LO running at ss_1v08_m40c.** With the filter resistor ahead of it, the switch's source sat at 0.34 V at 4 GHz, where its threshold with body effect is near 0.65 V, so it dropped 0.64 V and the DAC output rose to 0.98 V (peak_output at ss_1v08_m40c and 4 GHz, commit 697d150). The filter now sits between the DAC output and the switch, whose source is the mixer input.

**The mixer switches themselves clipped at 1 mA.** With the filter moved but the full scale still 1 mA, the mixer input averaged 0.37 V at ss_1v08_m40c and 4 GHz, because the mixer's NMOS also pass little above about 0.35 V there. Wider mixer switches (16 um) brought it to 0.33 V only and doubled the LO load. The full scale is halved to 0.5 mA by a reference diode of 128 units, which put the mixer input at 0.14 V in a trial run. peak_output at ss_1v08_m40c and 4 GHz on commit 3776cd5 then gave a switch drop of 13 mV, a least unit headroom of 0.29 V (Vsd minus Vdsat) and -30.9 dBm of peak output.

**A smaller transformer secondary did not buy back the output.** With k fixed at 0.7, the current gain into 50 ohm at 4 GHz fell from 0.46 (2 nH secondary) to 0.42 (1 nH) and 0.33 (0.5 nH), in an AC run of the lumped model alone. The ratio stays 1:1.

**The amplitude DAC is non-linear at ss_1v08_m40c and it was not corrected.** The wake_up testbench gives 0.537, 0.281 and 0.145 of the code 63 current at codes 32, 16 and 8, where the ideal is 0.508, 0.254 and 0.127. A single unit held at a fixed Vsd of 0.42 V tracks the code within 2.4%, so the error is the units' drain-induced barrier lowering in weak inversion: at code 63 their Vsd sits 0.12 V below the reference diode's and at code 8 about 0.1 V above it. A reference diode cascoded to the units' Vsd would cure it, but not cheaply, so the model takes the printed transfer instead. With the drawn array, whose units are 0.5 um devices like the reference diode's, the error is far smaller: the CI run of commit b853dce gives 0.519, 0.264 and 0.134 at ss_1v08_m40c.

## Carrier phase at ss_1v08_m40c and 8 GHz

**The phase error was 9.4 degrees on the extracted array, against 5.** With the split-gate LO chain, phase_error at ss_1v08_m40c and 8 GHz reads 3.72 degrees on the schematic but 9.38 degrees with the extracted array (commit 9e67081), while tt_1v20_25c and ff_1v32_85c read 0.97 and 1.00 degrees at 8 GHz. The CI run of commit b853dce gives 9.01, 9.07 and 9.39 degrees at ss_1v08_m40c and 4, 5.6 and 8 GHz, and at most 2.32 and 3.41 degrees at tt and ff. The I- and Q- states come out 1.29 times as large as I+ and Q+ (1.07 on the schematic, 1.00 to 1.02 at tt and ff), and the diagonal states turn that into 8 to 10 degrees. vbp holds within 0.5 mV through the states, so the unit currents do not move. In a trial deck the mixer input of the negative state sat at 0.22 V and decayed over several ns, where the positive state's sat at 0.14 V. With the states in the other order the two came out alike (0.14 and 0.13 V), so the error depends on the state's history. Three attempts missed the cause.

1. The LO chain was rebuilt with split-gate bias (above), which took the error from 57.7 to 9.38 degrees.
2. Mixer switches of 12/0.13 um, for a lower mixer input resistance, gave 8.83 degrees with the ratio at 1.31 (and the gate swing fell to 81.5% of vdd), so the mixers stay at 8/0.13 um.
3. A filter capacitor of 0.7 pF, for a faster baseband pole, gave 10.1 degrees with the ratio at 1.29, so the capacitor stays at 1.35 pF.

**The cause was the polarity switch's gate drive.** The NAND and the inverter that drive the two 40 um switches were 0.5 um devices, sized for about 25 fF, where each switch gate is about 60 fF and the drawn wiring adds about 20 fF. The testbench enables the segments 0.5 ns after each polarity change. A reduced deck (zero, I+ and I- only, ss_1v08_m40c, 8 GHz, commit 86ddb5a) showed select_n reaching 90% of vdd 2.2 ns after the polarity edge on the extracted array and 1.3 ns after it on the schematic. From I+ to I- the switches turn over break-before-make, because select_n only rises once select_p has fallen. Both switches were therefore off after the segments came on, and the DAC current charged the 1.35 pF filter capacitor (dac_out averaged 0.37 V from 26 to 28 ns, against 0.24 V in I+). That charge left through bb_n once switch_n opened, so 0.572 mA entered the mixer between 27 and 28 ns against 0.488 mA from the DAC. From I- to I+ the order is make-before-break, which is why only a state after a positive one grew.

The NAND now has 6 um NMOS and 4 um PMOS, and the inverter 3 um NMOS and 6 um PMOS, in the schematic and in the layout (commit 6e553df). select_n now reaches 90% of vdd 0.32 ns after the polarity edge on the extracted array. The table gives phase_error on the extracted array before (commit 86ddb5a) and after (commit 6e553df).

| Corner, LO | Before | After |
|---|---|---|
| ss_1v08_m40c, 8 GHz | 9.34 deg, I-/I+ 1.288 | 1.85 deg, I-/I+ 1.024 |
| ss_1v08_m40c, 4 GHz | 9.01 deg (CI, commit b853dce) | 0.59 deg |
| ss_1v08_m40c, 5.6 GHz | 9.07 deg (CI, commit b853dce) | 0.62 deg |
| tt_1v20_25c, 8 GHz | 0.97 deg, I-/I+ 1.016 | 0.61 deg, I-/I+ 0.996 |
| ff_1v32_85c, 8 GHz | 1.00 deg (commit 9e67081) | 0.95 deg |

The remaining I-/I+ of 1.024 at ss_1v08_m40c is left by the filter, which still holds part of the I+ charge when I- is enabled 1 ns later (dac_out at 0.11 V, against 0.02 V before I+). peak_output at ss_1v08_m40c and 8 GHz still gives a unit headroom of 0.295 V, a switch drop of 14.6 mV and a peak of -27.8 dBm, and sleep_current at ff_1v32_85c gives 2.46 uA. The envelope_dac configuration (DRC, LVS, extraction and array_step) passes with the new drivers.

## Bias and amplitude DAC

**A plain beta multiplier ran -38% / +51% over the corners.** Its PTAT current falls at cold, and the slow corner also carries the high resistor sheet. A threshold-referenced current (a Vgs held across a second rppd) is added into the core's PMOS diode node. The spread is now -7% / +8% over process, supply and temperature.

**An rsil degeneration resistor was tried and dropped.** It made the current flat in temperature but still gave -24% / +31% from the resistor corners and DIBL, and it needed about 1.7 mm of rsil.

**The DAC's ratio moved with Vds.** The reference diode runs at Vds = Vgs while the bits run at Vds near vbp, which gave +11% at tt, -5% at ss and +24% at ff. A longer L still left +6% at 4 um. The input is now a wide-swing cascode mirror and every bit runs at about 0.18 V.

**The first cascode bias cost the bias output its headroom.** A stacked NMOS diode put ibias at 0.89 V at ss and the bias mirror lost 6.5%. A 40 kohm rppd level shift replaces it, and ibias sits at 0.72 V at ss.

**Code switches dropped 80 to 160 mV at ss.** With the gate at the logic level and the source near 0.4 V, body effect left little drive. The switches now sit below the cascodes and drop 3 to 6 mV.

**The DAC drew about 1 uA for over 150 ns after entering sleep.** The mirror node decayed slowly. Sleep discharge devices on ibias and the mirror node remove it.

**The reference current overshot by about 100% on wake.** The start-up kick (1/0.5) was too strong. A 0.3/2 kick cuts the overshoot to 2 to 9% and settles as fast.

**The power_down receiver sees a weak high at ss.** The NMOS pass device only reaches about 0.52 V there, so the receiving inverter is skewed (2/0.13 against 0.22/1). It trips in about 2 ns.

**The bias_startup operating point failed at ss.** An unpowered copy and a sleeping copy in one deck defeated it. The two cases now run in sequence in one deck.

**Wake-up at code 1 took up to 583 ns.** The wake_up testbench of commit a6bf7eb, which plays codes 63, 32, 16, 8, 2 and 1, left code 1 unsettled at the end of its 400 ns run at tt_1v20_25c and took 245 ns at code 2. In one-macro runs of the same circuits that lasted 900 ns, code 1 took 434 ns at tt_1v20_25c, 565 ns at ss_1v08_m40c and 297 ns at ff_1v32_85c, and code 4 took 104 to 174 ns. There were two causes. The reference line was pulled from vdd by the code current alone (1.46 uA at code 1 into about 2 pF, 0.16 to 0.39 V) and settled on the reference diode's gm at that current, about 49 ns a time constant at tt_1v20_25c. The array's own nodes also start near 0 V after sleep and are charged by 11 nA a unit at code 1. With vbp stepped to its final value by a source, code 1 still took 189, 242 and 97 ns at the three corners, most of it the segment nodes (about 0.2 pF each, from 26 to 293 mV at tt_1v20_25c) and the unit drains of bits 0 and 1 (about 25 fF each).

**The amplitude DAC now has a low range and a wake kick.** Below code 8 an extra diode of 512 units joins the reference diode, and low bits of four times the code feed it from its own drain through a link switch that carries only their mismatch, so vbp settles on five times the current at the same unit current. Each time a path leaves idle, every bit is forced on until a timer (40 fF, one bit unit) falls, so the array's nodes charge at full-scale current and vbp settles back onto its code from below. In the CI run of commit 3126506 code 1 is the slowest code at every corner, with 96.2, 87.5 and 98.0 ns at tt_1v20_25c, ss_1v08_m40c and ff_1v32_85c, and `make crossed` on the same commit gives at most 122.5 ns (ss_1v08_85c). In the one-macro runs the low range moved the current at codes 1 to 4 by -0.2 to -1.1% (ff_1v32_85c at code 1). Code 63 keeps its current, but it wakes in 47.5 ns at ss_1v08_m40c, against 40.5 ns, because the extra diode's gate stays on vbp. The attempts on the way follow. Every one ran the one-macro deck on the extracted array of commit a6bf7eb, outside the sign-off.

**A timer of 61 fF kept the kick on too long.** The kick then ended about 20 ns after the mirror came up, and code 1 took 104, 99 and 103 ns at tt_1v20_25c, ss_1v08_m40c and ff_1v32_85c and 132 ns at ss_1v08_85c, most of it after the kick. A 100 fF timer gave more at every code.

**An extra diode of 1024 units with low bits of eight times the code bought little.** Code 1 took 99, 95 and 98 ns, but the larger gate on vbp slowed code 8 to 87 to 89 ns and code 16 to 70 to 75 ns.

**A timer of 19 fF or less ended the kick before the array had charged.** Code 1 then took 137 ns at tt_1v20_25c and 221 ns at ss_1v08_m40c with 19 fF, and 185 and 260 ns with 13 fF. With 29 fF it took 82 and 72 ns. The timer is 40 fF, twice the 19 fF at which the kick fell short, to cover the spread of the timer's unit current and of the inverter's trip point.

## LO chain

**A five-stage tapered chain barely moved the mixer gate at 8 GHz.** A fan-out-of-one inverter takes about 23 ps at tt and 36 ps at ss, so the stages filtered the signal and the DC level drifted from stage to stage. The chain is now two self-biased stages, with the driver AC-coupled to the input stage.

**A transmission gate in series with the feedback resistor rectified the swing.** It shifted the bias by 25 to 60 mV, which gave 35 to 73% duty, and at ss it sat near cut-off at mid-rail and put a pole inside the loop (56 degrees of margin). An NMOS footer now opens each stage in sleep and a small PMOS pulls it up, so the resistor needs no switch.

**A PMOS header for sleep cost output swing.** It became the NMOS footer above.

**The input loop had 57 degrees of margin at ss.** The input stage's output is high-impedance at ss and was loaded by 150 fF of driver coupling. The input coupling went from 216 to 730 fF, the driver coupling from 150 to 120 fF and the feedback to about 10 kohm, which gives 69 degrees.

**The duty cycle sat at 52 to 53.4%.** The footer raised the driver's trip point. The driver NMOS went from 6 to 7.5 um.

**An 80 kohm feedback resistor with the large coupling capacitor started too slowly.** Start-up ran past the 30 ns window at ss. The feedback is now about 10 kohm.

**At ss_1v08_m40c the mixer gate no longer swung rail to rail above about 5 GHz.** It swung 0.18 to 0.82 V at 5.6 GHz and 0.36 to 0.67 V at 8 GHz, because a self-biased inverter sits at its trip point there with both devices near threshold (about 1.5 uA/um) and its gain at 8 GHz was about 0.4. In the first cut's sign-off run it cost peak_output at 8 GHz (-42.6 dBm), phase_error at 5.6 and 8 GHz (7.5 and 57.7 degrees) and the pulse shape (16.7 %), all at ss_1v08_m40c. Each stage now drives its NMOS and PMOS gates through separate cap_cmim capacitors, biased apart from a small generator in each chain, and the gate swings -0.01 to 0.98 V at ss_1v08_m40c and 8 GHz. The attempts on the way follow.

**Resizing the self-biased chain topped out at 40 to 50% of vdd at ss_1v08_m40c and 8 GHz.** Wider stages, larger coupling and footers five times the stage's NMOS did not raise the gain of a self-loaded stage, and larger input stages pushed the duty cycle down to 20 to 35%.

**A DC-coupled driver stuck at vdd at ss_1v08_m40c.** The input stage's output centred about 60 mV below the driver's trip point. Every stage keeps its AC coupling and its own feedback.

**A third stage did worse than two.** It reached 48% of vdd at ss_1v08_m40c and 8 GHz.

**A fixed resistor-fed gate bias wasted current at tt and ff.** It gave 80 to 87% of vdd at ss but 1.35 to 1.45 mW a chain at tt, because the biases stayed near 0.65 to 0.7 V at every corner. A trip-point replica now takes most of the diode current at tt and ff.

**A stronger replica starved the fast corner.** It pulled the NMOS bias at ff_1v32_85c to 0.40 V and the swing at 8 GHz to 76% of vdd, to save 0.035 mW.

**Long-channel bias devices did not track the stages.** L of 0.5 um was tried to cut their mismatch, but their threshold does not follow the 0.13 um stages and the swing fell to 38 to 56%.

**The split-gate chain nearly doubled the quadrature spread under mismatch.** The I to Q phase at 8 GHz spreads with a sigma of 1.49 degrees over 30 samples at tt, against 0.86 for the first chain, and most of it comes from the small bias devices (0.70 degrees with their mismatch switched off). The worst of the 30 samples is 4.05 degrees, inside the 5 degree row.

**The fixture's quadrature LO held the Q pins at 0.4 V before it started.** The coupling capacitors took over 10 ns to shed that step at ss_1v08_m40c, so the quadrature testbench starts Q at zero and I a quarter period later.

**At 1.32 V the LO took the input stage's NMOS gate to 1.70 V in sleep, past the kit's 1.6 V.** The bias branches opened in sleep and every node of the chain's resistor network floated to vdd, and the LO rode 0.38 V on top of the NMOS gates. Parked with the LO running, the driver's NMOS gate sat between bias_n and the output held at vdd, and the stage's swing took it to 1.64 V at ss_1v32_m40c. The device_voltage testbench shows both. The network joins the NMOS and PMOS gates through the output feedback resistors and the driver's bias resistor, so in sleep no node of it can leave vdd without drawing a current. Now a transmission gate halfway along the input stage's NMOS-side feedback resistor opens in sleep, a header cuts bias_n's feed, and a PMOS diode on a 0.15/40 sink holds bias_n 0.21 to 0.48 V under vdd. A PMOS opens the driver's NMOS bias resistor while the chain is parked or asleep, so the output, held at vdd, holds that gate at vdd through its feedback, and the stage runs only while the chain runs. The sink adds about 0.6 uA a chain to the sleep current, and a parked chain takes longer to start once lo_enable rises (8.4 ns at ss_1v08_85c and 8 GHz, against 5.2 ns). The attempts on the way were run on scratch copies at the six corners of 1.08 and 1.32 V and follow.

**A bias_n trickle alone drew current through the feedback.** It met 1.6 V, but with the stage and the output held at vdd, each chain drew about 15 uA in sleep through its NMOS-side feedback resistors.

**Transmission gates at the stage and output nodes cost swing.** Their capacitance loaded both nodes, and the gate swing at ss_1v08_85c and 8 GHz fell to 72 to 74 % with 2 um devices and 43 % with 8 um.

**A switched shunt capacitor on the NMOS gate failed at wake.** It held the sleeping gate at 1.52 V, but at wake the gate was still near vdd when the switch opened, and it reached 1.79 V.

**Dropping the NMOS-side feedback kicked the driver at wake.** The stage's fall from vdd took the driver's NMOS gate to -0.5 V (1.87 V against the output), and the duty cycle at 8 GHz moved to 45 % at ss and 54 % at ff.

**Gating the driver's NMOS-side feedback by running, with the input stage running while parked, left 4 mV.** It reached 1.596 V at ss_1v32_m40c and 4 GHz, at the wake with lo_enable already high.

**Transmission gates halfway along both NMOS-side feedback resistors left the driver's gate near 0.9 V while parked.** With the stage held at vdd, the stage's fall when lo_enable rose took that gate to -0.32 V while the output was still at vdd, 1.628 V at ff_1v32_85c with slow passives and 8 GHz (`make crossed` on commit bedfb96). The driver's bias resistor opens instead, so the gate rests at vdd before the fall.

**The device_voltage testbench first read 2.06 V from its own start.** With the fixture's quadrature LO, the two Q phases sit at +0.4 and -0.4 V from time zero, so the operating point charged those chains' coupling capacitors 0.4 V off their level, and the sleeping gates rode that offset for several ns. The testbench's LO now ramps its amplitude up over the first nanosecond.

## Layout

**Gate stubs left Metal1 notches (1,710 M1.b errors).** A 0.26 um stub under a 0.29 um via left 0.055 um notches. Every stub is now as wide as its via.

**Short gate stubs fell below the Metal2 minimum area (11 M2.d errors).** Every stub is now at least 0.6 um long.

**Taps painted as Magic contact types broke Cnt.c and Cnt.g2.** Such a tap gets no diffusion or pSD enclosure of its contacts. The diffusion is painted 0.1 um larger and the contact inset.

**Units sat more than 20 um from a well tap (722 LU.a errors).** A tap strip runs along every unit row, and each steering well has a second tap at its far end.

**The analog configuration judged the reference blocks as undrawn cells.** With the bias and amplitude DAC listed as cells, the array row failed as having no layout. Only envelope_dac is a cell there, and its testbench includes the other schematics itself.

**Magic's ntap types write nBuLay under the whole well.** The script draws the well taps with nsd and nsc instead.

**The extracted array held 1,087 devices against 228 in the schematic.** Every unit and dummy stayed its own device, which would have added about 1,700 MOSFETs to the whole-circuit testbench. The project extracts the array itself with parallel devices merged (Magic's ext2spice merge conservative), which keeps the drawn unit width, the wiring capacitance and one mismatch draw per bit scaled by its area, and the sign-off accepts it as matching the schematic.

**The merged extraction named the inner nets after their coordinates.** The headroom testbench could then not read the unit drains. The script labels each unit drain and segment node with the schematic's flattened name, and the extraction keeps those labels as plain net names, not ports.

## Testbenches and measurement

**The envelope script counted three pulses at ss_1v08_m40c.** In the CI run of commit a1c880f, whose circuit equals that of b1d7e4a, the Y pulse's second step sat at the 20 % threshold and crossed it three times within 40 ps, so the post of the pulse testbench failed. The records of the two runs differ in the eighth digit, because the array's extraction lists its capacitors in another order. Spans less than 2 ns apart are now one pulse, and the record of that run reads 1.83 % with it.

**Moving device lines changes the mismatch samples.** Commit e2f04c8 moved the input feedback switch beside the input stage, with no other change. The fixed-seed mismatch samples are drawn device by device in netlist order, so every sample of quadrature, step_error and the phase error under mismatch would have changed with it. In one run of each order at tt_1v20_25c, the worst I to Q gate phase was 4.91 deg in the order of the CI run and 3.03 deg in the moved one. The lines are back in the order of the CI run of b1d7e4a and of `make phase-mismatch` on c487a6b.

**The sleep_current testbench found no operating point at ss_1v32_m40c.** With two macros and every LO chain self-biased on a static LO, ngspice's default 100 iterations ran out after the LO chain repair, and gmin and source stepping failed (`make crossed` on commit b1d7e4a). The deck now allows 500, and reads 3.14 uA there, the same as with the circuit before that change.

**ngspice's compose merged signed values.** `compose v values $&a $&b` with b negative was read as the one expression a - b, so the phase testbench reported 4.6 degrees where the worst state was 1.3 degrees. Signed values are now combined pairwise or assigned by index.

**A measure in a .control loop lost its window.** `meas ... from=$&start` inside a while loop was passed on as an unexpanded expression and failed. The phase testbench's nine states are written out one by one.

**PSP devices made the static testbenches slow.** The peak output testbench took 400 s at reltol 1e-4 for 36 ns. At reltol 1e-3 with gear integration it takes half the time, and the peak moves by 0.03 dB. The project's ngspice options use reltol 1e-3.

**An operating point per level made the step testbench slower, not faster.** Each of the 12 operating points fell back to gmin stepping and took about 4 s. One transient per sample that holds each level for 3 ns (about eight filter time constants with the mixer parked) took 18 s a sample. A DC sweep over the number of enabled segments, in which each level starts from the last one's solution, now takes about 9 s a sample (6.5 s in array_step). It reads up to 5% higher than the transient (0.195 against 0.188 % in mismatch sample 3 at tt_1v20_25c), because each transient level had not quite settled.

**The bias start-up testbench gave no figure for a core that never starts.** The row then failed as missing, which a fault run does not count as a catch. Each case now reports the run's 280 ns as a lower bound when the core never reaches its current.

**ngspice lowered trtol to 1 for the whole pulse testbench.** Any deck with XSPICE devices gets trtol 1, which doubled the testbench's timepoints. xtrtol restores a larger value. With xtrtol 7, both settings were run once at tt_1v20_25c on commit 206b309: 20.3 CPU-minutes against 41.3, a shape error of 1.932 % against 1.892 %, a peak of 5.93 against 5.99 mV, a Y lead of 89.8 against 90.0 degrees and 4.98 against 4.96 mW.

**The pulse testbench still took 21.5 CPU-minutes a corner.** With unbounded steps and xtrtol 7, about a quarter of the timepoints were rejected at tt_1v20_25c, and reltol 2e-3 alone moved the peak by 1.6% and the Y lead by 0.7 degrees. abstol 1e-10 with vntol 1e-5 saved nothing. The testbench now holds its step to a 21st of the LO period with reltol 2e-3 and xtrtol 14, like the other testbenches with the LO running. A held step also pays for every ns before the LO starts, so the host programs a 56-cycle settle count and the LO starts at 62 ns instead of 93 ns, and the record ends 28.5 ns after the Y trigger's sampling edge, 3.5 ns after the Y pulse's last disable since the inputs are registered. The three corners then took 15.4, 15.2 and 14.6 CPU-minutes (tt_1v20_25c, ss_1v08_m40c, ff_1v32_85c, each beside four or five other runs on the machine) with shape errors of 2.19, 1.71 and 2.55 %, against 2.17 % at tt with the unbounded steps on the same timeline. Steps held to 7 ps on the old timeline gave 2.18 % and a peak 0.7% above the unbounded run's. In the phase testbench the held step came closer to a tight run.

**Phase states of 3.5 ns read the previous state's tail.** With each state cut from 5 ns to 3.5 ns, the path switched off one state before still carried about 5% of its current when the next window opened (the baseband filter's time constant is near 0.6 ns), and the phase error at tt_1v20_25c and 8 GHz read 2.6 degrees against 0.97. The states stay at 5 ns.

**Unbounded timesteps put the phase figure about 0.5 degrees off.** The phase testbench at tt_1v20_25c and 8 GHz read 0.97 degrees with ngspice choosing its own steps (reltol 1e-3), 1.30 degrees with trapezoidal integration and 0.46 degrees at reltol 2e-3, against 0.52 degrees in a run at reltol 1e-4 with trtol 1 and 2 ps steps (extraction of commit 86ddb5a). A quarter of the timepoints were rejected. With the step held to 6 ps, about a 21st of the LO period, and looser truncation control (reltol 2e-3, trtol 14), no timepoint is rejected and the figure reads 0.51 degrees in 277 s, against 482 s unbounded. Steps of 7 and 8 ps at 8 GHz read 0.63 and 0.65 degrees, so the testbenches with the LO running (phase_error, peak_output, step_nominal) hold the step to 1/(21 flo). At ss_1v08_m40c the tight run read 8.77 degrees against 9.39 unbounded, so the miss there was real (see the carrier phase section).

**The array's extraction carried 3,081 capacitors.** Two thirds were under 0.1 fF, and each one costs every timestep of every testbench that holds the array. The extraction now drops capacitors under 0.1 fF, which is at most 7% of any net's wiring capacitance (6.4 fF of the DAC output's 88 fF, beside the 1.35 pF filter capacitor). The phase testbench at tt_1v20_25c and 8 GHz then took 432 s against 466 s and read 1.00 degrees against 0.97, with unbounded steps.

**Levels of 3 ns measured the filter, not the staircase.** step_nominal with 3 ns levels read 0.35 % at ss_1v08_m40c and 5.6 GHz, against 0.06 % with 4 ns levels, because each level still carried part of its step's settling. The levels stay at 4 ns, and the first now comes 12 ns after the LO starts, not 16 ns.

**The output at ss_1v08_m40c still fell after the LO start-up.** With the I window opened 12 ns after the LO starts, peak_output at ss_1v08_m40c and 8 GHz read -27.89 dBm for I, against -28.05 dBm 20 ns after it, and Q read -28.10 dBm 5 ns after the swap against -28.03 dBm 9 ns after it. The windows now open 16 ns after the LO starts and 6 ns after the swap, which cuts the testbench from 38 to 30 ns.

**Gear integration needed a 21st of the LO period.** Trapezoidal integration holds the same figures with fewer steps. Each setting was run once on the testbenches of commit 6856974 (outside CI), against a phase run at reltol 1e-4 with trtol 1 and 2 ps steps:

| Setting | phase, tt_1v20_25c 8 GHz | phase, ff_1v32_85c 4 GHz |
|---|---|---|
| reltol 1e-4, 2 ps | 0.721 deg, 1,887 s | 1.263 deg, 1,384 s |
| gear, a 21st | 0.663 deg, 349 s | 1.564 deg, 197 s |
| gear, a 14th | 0.833 deg, 237 s | 1.499 deg, 181 s |
| trapezoidal, a 21st | 0.710 deg, 353 s | |
| trapezoidal, a 17th | 0.691 deg, 270 s | 1.515 deg, 143 s |
| trapezoidal, a 14th | 0.681 deg, 243 s | 1.739 deg, 127 s |
| trapezoidal, a 14th, trtol 7 | 0.829 deg, 234 s | 2.038 deg, 157 s |
| trapezoidal, a 10th | 1.117 deg, 185 s | |

phase_error now runs trapezoidal at a 17th of the period, which stays as close to the tight run as gear at a 21st. In the pulse testbench at tt_1v20_25c, trapezoidal at a 14th took 691 s against 996 s for gear at a 21st, with a shape error of 2.227 against 2.191 %, a peak of 6.311 against 6.387 mV, a Y lead of 89.77 against 90.02 degrees and 6.488 against 6.511 mW. Gear at a 14th took 833 s and read the peak 3% low. At ss_1v08_m40c and ff_1v32_85c, trapezoidal at a 14th read shape errors of 1.83 and 2.61 %, against 1.71 and 2.55 % in the CI run of commit ef339fc. peak_output at ss_1v08_m40c read -31.60 and -28.09 dBm at 4 and 8 GHz, against -31.51 and -28.06 dBm, with the same unit headroom to 2 mV. step_nominal read 0.081 against 0.070 %. The pulse, peak_output and step_nominal testbenches now run trapezoidal at a 14th of the period. The times are single runs beside three to five others on the machine.

**wake_up held 0.2 ns steps through 505 ns.** The macro is static after about 110 ns, so longer steps can cover the tail. With steps of up to 1 ns the wake-up at code 63 read 41.3 against 40.2 ns at ss_1v08_m40c, in 36 s against 100 s, but 35.7 against 39.4 ns at tt_1v20_25c (CI run of commit 27d8d06). Steps of up to 0.5 ns read 40.5 and 38.1 ns, and 54 s at ss_1v08_m40c, so wake_up now takes those.

**Fewer parallel runs did not save CPU time.** A whole CI run with eight testbenches at once (commit 4897272) took 159.0 CPU-minutes, and one with at most four (commit ef339fc) 157.3, with the pulse testbench at 17.6 and 18.0 minutes a corner. The sign-off runs at its default again.

**Several operating points start from a singular matrix.** In the CI run of commit 2d51703, ngspice warned of a singular matrix at the first operating-point attempt of pulse (a segment driver's PMOS noise node, and sel_out_i6), of peak_output and phase_error at ss_1v08_m40c (the transformer's primary node, which the parked mixer and the inductors' DC path leave stiff) and of lo_stability at tt_1v20_25c. Each then converged by dynamic gmin stepping, and the figures of those runs equal the earlier CI run's. The warnings were not traced further.

## Model and its block runs

**The baseband pole falls when the LO switches.** The plan holds the pole within 0.3 to 0.7 GHz because the series resistor outweighs what lies beyond it. That holds with the mixer parked, where every switch is on: an AC run of each path at full scale gives 0.391, 0.324 and 0.448 GHz at tt_1v20_25c, ss_1v08_m40c and ff_1v32_85c. With the LO running, each switch conducts for half a period and the mixer's input resistance rises, so the DAC output settles more slowly after a current step. The settle of the I path's DAC output in the model's mixer run gives 0.341, 0.239 and 0.421 GHz at 5.6 GHz, and at ss_1v08_m40c it falls from 0.261 GHz at 4 GHz to 0.168 GHz at 8 GHz. The pulse rows hold at every corner, and the slow corner has the lowest shape error (1.83 %), because the staircase is smoothed more. The model therefore takes the parked pole while lo_enable is low and the switching pole, interpolated in LO frequency, while it is high. The row baseband_pole holds the parked pole, the figure that the plan's sizing rule sets. The figures are from `signoff sim signoff/cruxpulse.toml model` at each corner on commit dc2c4b1.

**The mixer deck reads the switching pole without the array's own capacitance.** A DC current stands in for the DAC there, so the 88 fF of the array's output wiring is missing beside the 1.35 pF filter capacitor, and the switching pole reads about 6% high.

**The mixer gain is above 2/pi.** It is referred to the transformer's gain for a differential primary current, while each mixer switch drives one half of the primary against the centre tap. The two excitations meet the transformer differently, so the ratio is not bounded by the switching function's 2/pi. The product of the two is what the model uses, and the model's peak output agrees with the transistors' within 0.12 dB at every corner.

**A control block in the transistor peak run lost the testbench's measures.** The model bench runs the peak_output testbench as it is. With a `.control` block added to mark the end of the run, ngspice saved only the testbench's listed vectors, and the par() measures of the polarity switch's drop failed. The end mark is now a measure.

**The model does not show the wake-up's overshoot.** Since the wake kick every code overshoots before it settles, code 1 by up to 56 times its final current and code 63 by 1.10 times in the model bench's block run at tt_1v20_25c. The model's wake-up is a dead time and one exponential fitted through the first 50% point and the last exit from the 1% band, so its 1% time equals the transistors' (38.0 ns against wake_up's 38.1 ns at tt_1v20_25c and 45.9 ns against 45.8 ns at ff_1v32_85c at code 63, CI run of commit 3126506), but the overshoot itself is not modelled.

**Icarus takes no array parameters and no array arguments to functions.** Every table of the parameter file sits in one real array of the generated include, and each table's name is the index of its first entry.

**Icarus reported an inline concatenation with a 66-bit part as unknown.** The model gathers its logic inputs into one vector before `$isunknown`.

**The awake current did not show a biased macro.** With the LO static and lo_enable high, the LO chains bias themselves and the macro draws 1.5 to 3.8 mA awake whether or not the bias core has started. A copy of the sleep_current testbench at ss_1v08_m40c with the bias core held in its zero-current state drew 1,489 uA, which a bound on the total would pass. The row awake_current holds the current that code 63 adds over code 0 instead, which is 1,136 to 1,251 uA at the three corners and -0.12 uA in that copy.

**The sleep current took a millisecond to settle at ss_1v08_m40c.** After power_down rises, the array's unit drains and the LO chains' trip-point nodes move to their sleep levels on leakage alone. At ss_1v08_m40c the current was 12% above its settled value 200 us after power_down, 1.5% at 1 ms and 0.7% at 2 ms, while ff_1v32_85c settles within about 3 us. The sleep window of the testbench runs from 1 to 2 ms after power_down, and steps of up to 100 us keep that to a few dozen timepoints.

## Sequencer

**A single 4:1 read multiplexer stage left +0.05 ns of setup slack at fan-out 1 and went negative with fan-out.** It became two 2:1 stages on edges 1 and 2.

**The write-refusal path (accept to 52 enables) was about -0.6 ns.** Refusal was registered in copies, so writes landed two edges after their sampling edge (three since the inputs are registered, below), and ready drops for two cycles after each write.

**One synchronised reset to about 820 flops gave -24 ns of recovery slack.** Release registers now drive 11 or 12 loads each, and the data pipeline has no reset. A three-stage release then lost the host's amplitude write on the third edge, which led to a replicated second synchroniser stage.

**Synthesis merged the duplicated registers.** `(* keep *)` on the register alone did not hold. It now sits on one always_ff block per copy.

**ABC mapped the status logic onto weak three- and four-input NORs driving many flops, and used delay cells as buffers.** The cones are split into separately kept copies, and the delay cells are marked dont_use.

**d_cosim put every output one clock late.** Its own delay parameter defaults to 1 ns, a whole period. Decks set delay=1p.

**ivlng passes at most 32 bits a port, and Verilator's shim at most 64.** A 33-bit output port hung ngspice, and a 108-bit Verilator port failed to compile in the shim. The wrapper keeps one input vector and splits the 108 output bits into four ports listed from bit 107 down, which fills the instance's output list as one vector would.

**Icarus rejected a loop-indexed part-select of an array element on the left of an assignment, and its $isunknown gave a wrong answer on a concatenation wider than 64 bits.** The store words became generate blocks, and the testbench checks unknowns with an XOR reduction.

### Closing the sequencer in the stock flow

The stock flow is flow/run.sh with flow/config.mk and flow/sequencer.sdc: ORFS on ihp-sg13g2 with sg13g2_stdcell, CORNERS = slow fast, a 1 ns clock, 0.05 ns uncertainty and a 5% derate. Each attempt below was a full run of that script (or of the flow up to the clock tree, where it says so) on the working tree named, and its figures are the worst over both corners.

**Attempt 1: the RTL of commit e467381 with the G5 repair, inputs 0.2 to 0.3 ns after the mean clock arrival at the registers.** Routed with no violation. Setup -0.37 ns at the slow corner (load_address to the restart registers through three gates), 270 endpoints short, and the input ports' fan-out (select to 53 copies, trigger to about 25 registers) cost up to 0.25 ns of buffers ahead of any gate. The trial of commit 4009686 recorded in the issue (-0.35 ns setup, -0.38 ns on the outputs against the ideal clock, -0.22 ns hold at fast) had failed the same way.

**Attempt 2: inputs stated as the host drives them, from a register on the falling edge at the clock pin (0.6 to 0.8 ns after the rising edge there), outputs 0.7 ns from the mean clock arrival.** Up to the clock tree, setup -0.35 ns (the write refusal into the 52 write enables), hold -0.15 ns (the data sample at slow). Six clock-tree settings (buffer distance 60 and 100 um, clusters of 4 and 8, diameter 20 and 30 um, buf_8 alone, core utilisation 40, 55 and 70%) left 0.08 to 0.19 ns between launch and capture clock arrival and moved no path. Most of that is the derate itself: 5% of about 0.77 ns of insertion on each side, of which reconvergence credits only about 0.02 ns between registers on different branches.

**Attempt 3: a write takes priority over a trigger, the accept decision is repeated in lanes with their own registers, and the store is read in AND-OR steps.** Up to the clock tree, -0.19 ns: synthesis shared the term trigger and no write across all 31 lanes and hold copies, so one gate drove them through a buffer tree.

**Attempt 4: every input registered once, so every latency grows by one edge (routed).** Setup -0.100 ns (the first read step behind a select register with five loads), hold -0.085 ns on the input registers at slow, no routing violation. The combined repair after the tree skipped hold while setup was short.

**Attempt 5: the word field predecoded in halves, the sampled data copied per waveform, hold copies for two select registers each, select registers for three read gates each, a hold-only repair after the tree, buf_8 in the tree (routed).** Setup -0.091 ns, where synthesis had merged the 15 last-drain-step copies into one gate driving all of them, and hold -0.108 ns, because the setup repair after global routing removed the hold padding. With the core at 70% instead of 55%, setup was -0.161 ns.

**Attempt 6: a copy of drain[1] and of the finish register for each group of last drain steps, buf_8 in the tree with 250 um between buffers, the two long delay cells kept out of hold repair (routed).** With the core at 45%, setup -0.094 ns on a single endpoint (a word output register, placed toward its pin, behind an AND-OR gate and a wire buffer), hold +0.047 ns and no routing violation. At 55% the select input's 48 register copies sat behind a buffer tree and hold padding, and setup was -0.189 ns. The repair had refused every hold fix until the delay cells of 0.6 ns were kept out, because each of them broke the input registers' setup.

**Attempt 7: attempt 6 with an extra hold-only repair, allowed to cost setup, after the tree and after global routing.** The padding went onto the input ports, ahead of the input registers that decode trigger, sleep and load_valid, and setup fell to -0.29 ns (45%) and -0.26 ns (40%). Both extra repairs were taken out again.

**Attempt 8: repair aiming 0.1 ns above zero (SETUP_SLACK_MARGIN).** The repair grew the area by 2.3% and setup after routing was -0.140 ns, worse than without it.

**Attempt 9: the write requests in groups of two words with ten lanes, and the settle count's zero test split between the input register and the sample.** Setup -0.132 ns at 45% and -0.064 ns at 50%, hold +0.052 and +0.060 ns.

**Attempt 10: the write requests set while clearing, so each write enable is one AND gate, and the select copies loaded through one AND-OR gate each from a hold and a follow register and the other value of their bit.** Setup -0.081 ns at 45% and -0.080 ns at 50%, the worst endpoints now the input registers of trigger and the write requests.

**Attempt 11: hold and follow registers for three select pairs each, twelve lanes, and a restart copy for each settled copy.** Setup -0.138 ns at 45% and -0.063 ns at 50%, hold +0.056 and +0.065 ns, no routing violation. This is the design in the repository, with the core at 50%.

Across the last five attempts the worst setup path after routing lay between -0.06 and -0.14 ns and moved from one single-gate stage to another with the placement. Every such stage starts with about 0.6 ns spent before its gate at the slow corner: 0.30 to 0.35 ns of clock-to-output, 0.19 to 0.26 ns of setup, 0.05 ns of uncertainty and 0.05 to 0.08 ns of derate on the clock tree's 0.8 ns of insertion that reconvergence does not credit. An AND-OR gate with its wire then takes the rest. The row flow_setup stays open on the pending list with its best figure, -0.063 ns. Hold (+0.065 ns) and routing (no violation) are met.
