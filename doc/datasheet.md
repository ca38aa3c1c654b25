# cruxpulse datasheet

cruxpulse is an XY pulse modulator hard macro in IHP SG13G2 for one transmon qubit. It turns a stored envelope into a shaped 4 to 8 GHz burst of at least -40 dBm peak into 50 ohm. Each of the I and Q paths holds a symmetric segmented envelope DAC of 11 current sub-DACs, whose 6-bit weights are the derivative of the wanted envelope. A SystemVerilog sequencer at 1 GHz enables one sub-DAC per clock edge and disables them in reverse order, so each path plays a 22-step staircase whose top level lasts one cycle. Passive mixers upconvert both paths, and a transformer sums them onto rf_out. A path carries 0.5 mA at full scale. The macro runs on sg13_lv devices and sleeps between gate sequences.

```
             segment_enable_i/q[10:0], weight[65:0]
 sequencer ------------------------------> segment_driver x11 (vdd)
 (logic, vddd)                                     | steering gates
  amplitude_i -> amplitude_dac -> vbp_i -> envelope_dac (I) -> baseband_filter -> polarity switch -> mixer (I) --+
  amplitude_q -> amplitude_dac -> vbp_q -> envelope_dac (Q) -> baseband_filter -> polarity switch -> mixer (Q) --+
  power_down  -> bias -> ibias_i, ibias_q, analog_awake                                                          |
  lo_ip, lo_in, lo_qp, lo_qn -> lo_buffer x4 (lo_enable) -> mixer gates                                          v
                                       transformer (centre-tapped, k 0.7, Q 10) -> rf_out -> 50 ohm
```

Amplitude and axis are set apart. The amplitude codes set each path's reference line vbp, which takes tens of ns to move, so you write them between sequences and wait for the settle count. The axis of each pulse (X, Y, their negatives and the diagonals) comes from the path enables and polarities stored with each waveform, which switch within a cycle. Every unit source conducts all the time, steered to the output or to vss, so a pulse never disturbs vbp.

## Pins

### Macro

The macro's logic inputs are driven from the sequencer on vddd and received on vdd. The segment drivers restore the levels of the segment enables and weights on vdd. In the testbenches the segment enables come through kit inverters (sg13g2_inv_1) on vddd, and the other logic inputs, which change only between pulses, through 3 kohm. Drive the segment enables from a cell at least that strong.

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| vdd, vss | supply | analog | Analog supply and its ground |
| lo_ip, lo_in, lo_qp, lo_qn | in | LO, AC-coupled | Quadrature LO, four sine phases at 0, 180, 90 and 270 degrees |
| rf_out | out | analog | Drive burst into 50 ohm to vss, from the transformer's secondary |
| power_down | in | from vddd | High puts the macro to sleep |
| lo_enable | in | from vddd | Low parks every mixer switch on, for a static LO and away from pulses |
| amplitude_i[5:0], amplitude_q[5:0] | in | from vddd | Reference DAC code of each path |
| polarity_i, polarity_q | in | from vddd | High inverts the path's carrier |
| segment_enable_i[10:0], segment_enable_q[10:0] | in | from vddd | One enable per sub-DAC of each path |
| weight[65:0] | in | from vddd | Weight bit b of segment k at index 6k+b, shared by I and Q, static during a pulse |

### Sequencer

The sequencer runs on vddd and vssd. The testbenches tie vss and vssd together.

| Pin | Direction | Meaning |
|---|---|---|
| clock | in | 1 GHz clock |
| reset_n | in | Asynchronous reset, asserted low and released through a synchroniser |
| trigger, select[1:0] | in | Play the selected waveform |
| sleep | in | Request power-down |
| load_valid, load_address[5:0], load_data[5:0] | in | Write one word |
| busy | out | High from the edge after the accepting edge until the last segment is disabled |
| ready | out | A trigger is accepted only while ready is high and busy is low |
| trigger_error, load_error | out | Sticky flags for a refused trigger and a refused write |
| segment_enable_i[10:0], segment_enable_q[10:0], weight[65:0] | out | To the macro |
| amplitude_i[5:0], amplitude_q[5:0], polarity_i, polarity_q, lo_enable, power_down | out | To the macro |

## Host interface

The sequencer holds four waveforms, each of eleven 6-bit segment weights and one word of path enables and polarities, and the shared amplitude, control and settle registers. The host writes one word per clock through load_valid, load_address and load_data. Word n is load_address[3:0] of waveform load_address[5:4], and words 12 to 15 are shared whatever the waveform. Store a smaller rotation (a pi/2 pulse, say) as weights scaled by the same shape rather than as a new amplitude code, so that vbp does not have to move.

| Word | Contents | Reset |
|---|---|---|
| 0 to 10 | Weight of segment n | 0 |
| 11 | bit 0 enable_i, bit 1 enable_q, bit 2 polarity_i, bit 3 polarity_q | 0 |
| 12 | amplitude_i | 0 |
| 13 | amplitude_q | 0 |
| 14 | bit 0 lo_enable. Writing bit 5 as 1 clears both error flags | 0 |
| 15 | Settle count N, in units of 8 cycles (a count of 0 acts as 1) | 20 (160 cycles) |

The host must keep these rules:

- Every input is registered on the rising edge of clock, and the sequencer acts on it one edge later. Drive each input from a register on the falling edge of clock, so that it changes 0.6 to 0.8 ns after the rising edge at the clock pin. The stock flow closes the sequencer against that window.
- A trigger sampled on edge 0 is accepted when ready is high and busy is low and no write and no sleep is sampled on the same edge. busy rises on edge 1, segment k of each enabled path is enabled on edge 4 + k and disabled on edge 25 - k, and busy falls on edge 25. The sequencer holds the select sampled with the trigger until busy falls. A refused trigger sets trigger_error two edges after its sampling edge.
- A write lands three edges after its sampling edge. It is refused only while busy is high, and a refused write sets load_error two edges after its sampling edge.
- ready drops one edge after the sampling edge of every write and returns three edges after it, so a trigger sampled on a write's edge or on either of the two edges after it is refused, and the third edge after a write is the first that can accept one.
- ready is low while sleep is high. After the edge that samples sleep low, or an accepted amplitude write, it stays low for 8N cycles counted from the next edge. Another accepted amplitude write restarts the count, and a refused one leaves it running. Set N from the wake-up against the code (see Wake-up and the settle count).
- Raise sleep only while busy is low. A pulse that plays when sleep rises plays to its end with the macro powered down.
- The error clear is a write of word 14, so its bit 0 also sets lo_enable. Write bit 0 as the lo_enable you want to keep.
- The clock must run while reset_n is released, because the store is cleared on the second and third edges after the release. After reset, power_down is high, ready is low and N is 20.

The sequencer's user guide (Sequencer, sections Register map, Timing and Reset) gives every rule edge by edge, and its section Tests lists the checks that the sequencer's own testbenches make.

The pulse testbench plays one complete host sequence on the whole circuit. After reset it writes both amplitudes at 63 and a settle count of 7 (56 cycles) while asleep, releases sleep, stores the raised cosine (weights 9 26 41 53 60 63 60 53 41 26 9) as an X waveform on I and a Y waveform on Q, and writes lo_enable high 16 cycles before it triggers X. Y is triggered 26 cycles after X.

## Operating conditions

| Condition | Range |
|---|---|
| Analog supply vdd | 1.08 to 1.32 V |
| Logic supply vddd | 1.08 to 1.32 V, independent of vdd |
| Temperature | -40 to 85 C |
| LO drive | Four sine phases in quadrature, each from a 50 ohm source with 0.4 V open-circuit amplitude, 4 to 8 GHz |
| Clock | 1 GHz |
| Load | 50 ohm from rf_out to vss |

The figures below are taken at three corners, unless a row names fewer. Slow process at -40 C stands in for the threshold rise of cold operation, and no claim is made at 3 K. The corners hold vddd equal to vdd. The sleep_current_far_logic row and two of the crossed corners below put vddd at the other end of its range.

| Corner | Process | vdd and vddd | Temperature | Resistors, capacitors and HBTs |
|---|---|---|---|---|
| tt_1v20_25c | tt | 1.20 V | 25 C | typical |
| ss_1v08_m40c | ss | 1.08 V | -40 C | worst case (wcs) |
| ff_1v32_85c | ff | 1.32 V | 85 C | best case (bcs) |

Each block's shortest testbench was also run once, outside CI, at corners that cross these ranges (`make crossed`, commit ef98540), and every row was met there. The crossed-corner results (Crossed corners, section Figures by corner) give the figures. The tightest were the mixer gate swing at 81.4 % of vdd (ss_1v08_85c, 8 GHz) and the peak output at -31.8 dBm (ff_1v32_85c with slow passives, 8 GHz). The slowest wake-up was 123.6 ns (ss_1v08_85c, code 1). The largest voltage across an LO chain or mixer device's terminals was 1.507 V (ff_1v32_85c with slow passives), and 1.483 and 1.497 V at ss and ff at 1.32 V and -40 C.

## Electrical characteristics

The table holds every row of the specification's limits and the project's own rows, followed by figures that the testbenches print without a limit. The typical column is tt_1v20_25c. The worst column is the worst over tt_1v20_25c, ss_1v08_m40c and ff_1v32_85c, and over the LO frequencies and mismatch samples where the row has them. The margin is the worst figure's distance from the limit, negative when the limit is missed. The status is this table's reading of the worst figure against the limit. Only `SIGNOFF PASS`, the last line of `signoff run`, signs a configuration off, and the CI run of commit b1d7e4a ended `SIGNOFF OPEN` with the sequencer's setup slack (flow_setup) on the pending list.

The source column says what was simulated. "extracted array" means that the testbench holds the extraction of the drawn I-path envelope DAC (with parallel units merged) in both paths, and every other block as a schematic with junction areas and estimated wire loads. "schematic" means that the testbench holds no array. "model" means the real-number SystemVerilog model, whose parameters come from block runs at the same corner on the extracted array.

The table is written by `python3 -m scripts.datasheet` from the whole run of the CI run of commit b1d7e4a (`.ci/run` in a clean clone, which ran `signoff run` on both configurations).

<!-- electrical characteristics: generated by python3 -m scripts.datasheet from build/ci/b1d7e4a/cruxpulse (CI run of commit b1d7e4a, .ci/run in a clean clone); do not edit -->
| Row | Limit | Typical | Worst, where | Margin | Source | Status |
|---|---|---|---|---|---|---|
| Peak output at full scale into 50 ohm, 4 / 5.6 / 8 GHz (peak_output) | at least -40 dBm | -31.4 / -29.8 / -28.7 dBm | -31.6 dBm, ss_1v08_m40c, 4 GHz | 8.37 dB | extracted array | met |
| Wake-up to within 1%, worst of codes 63, 32, 16, 8, 2 and 1, LO static (wake_up) | at most 200 ns | 97.1 ns | 98.7 ns, ff_1v32_85c | 101 ns | extracted array | met |
| Sleep current, LO static, logic excluded (sleep_current) | at most 20 uA | 2.44 uA | 5.31 uA, ff_1v32_85c | 14.7 uA | extracted array | met |
| Envelope step error under mismatch, parked (step_error) | at most 2 % | 30 mismatch samples | 0.247 %, sample 21 | 1.75 % | extracted array | met |
| Carrier phase error, 4 / 5.6 / 8 GHz (phase_error) | at most 5 deg | 0.855 / 0.978 / 0.652 deg | 1.27 deg, ff_1v32_85c, 5.6 GHz | 3.73 deg | extracted array | met |
| Output spectral density 250 MHz below the LO for the 22 ns raised cosine, under the peak (sideband_density) | at least 30 dB | 57.3 dB | 56.3 dB, ff_1v32_85c | 26.3 dB | model | met |
| Analog active power, X and Y pi pulses at 5.6 GHz (active_power) | at most 10 mW | 6.46 mW | 6.46 mW, tt_1v20_25c only | 3.54 mW | extracted array | met |
| Model against transistors on peak output at full scale, 5.6 GHz (model_agreement) | at most 0.5 dB | 0.0389 dB | 0.142 dB, ff_1v32_85c | 0.358 dB | model against extracted array | met |
| Analog active power, stretch (active_power_stretch) | at most 4 mW | 6.46 mW | 6.46 mW, tt_1v20_25c only | -2.46 mW | extracted array | missed (stretch) |
| Carrier phase error, stretch, 4 / 5.6 / 8 GHz (phase_error_stretch) | at most 2 deg | 0.855 / 0.978 / 0.652 deg | 1.27 deg, ff_1v32_85c, 5.6 GHz | 0.728 deg | extracted array | met (stretch) |
| Whole circuit at typical, shape error of the raised-cosine X then Y pair (pulse_typical) | at most 5 % | 2.27 % | 2.27 %, tt_1v20_25c only | 2.73 % | extracted array | met |
| Whole circuit at every corner, shape error of the X then Y pair (pulse_corners) | at most 5 % | 2.27 % | 2.60 %, ff_1v32_85c | 2.40 % | extracted array | met |
| Bias start-up from a supply ramp and from power-down release (bias_startup) | at most 200 ns | 107 ns | 111 ns, ff_1v32_85c | 89.1 ns | schematic | met |
| LO chain start-up from analog_awake, 4 / 8 GHz (lo_startup) | at most 200 ns | 3.58 / 6.31 ns | 8.44 ns, ss_1v08_m40c, 8 GHz | 192 ns | schematic | met |
| LO feedback stage phase margin, input / driver loop (lo_stability) | at least 60 deg | 83.8 / 118 deg | 83.5 deg, ff_1v32_85c | 23.5 deg | schematic | met |
| Sequencer self-checking bench, failed checks (logic_bench) | at most 0 count | 0 count | 0 count, tt_1v20_25c only | 0 count | logic, command bench logic | met |
| Sequencer reset test, unknown outputs (logic_reset) | at most 0 count | 0 count | 0 count, tt_1v20_25c only | 0 count | logic, command bench logic | met |
| Sequencer setup slack after the stock flow (flow_setup) | at least 0 ns | -0.0630 ns | -0.0630 ns, tt_1v20_25c only | -0.0630 ns | logic, command bench flow | missed, pending |
| Sequencer hold slack after the stock flow (flow_hold) | at least 0 ns | 0.0650 ns | 0.0650 ns, tt_1v20_25c only | 0.0650 ns | logic, command bench flow | met |
| Sequencer routing violations (flow_routing) | at most 0 count | 0 count | 0 count, tt_1v20_25c only | 0 count | logic, command bench flow | met |
| Parked mixer gate in % of vdd, LO static and lo_enable low (mixer_gate_parked, project row) | at least 90 % | 98.8 % | 98.3 %, ss_1v08_m40c | 8.26 % | extracted array | met |
| Sleep current with logic levels from the far end of the logic supply (sleep_current_far_logic, project row) | at most 20 uA | 2.44 uA | 5.31 uA, ff_1v32_85c | 14.7 uA | extracted array | met |
| Awake current that code 63 adds over code 0, LO static (awake_current, project row) | at least 900 uA | 1,209 uA | 1,131 uA, ss_1v08_m40c | 231 uA | extracted array | met |
| Least unit source headroom, Vsd minus Vdsat, LO running, 4 / 5.6 / 8 GHz (unit_headroom, project row) | at least 0.05 V | 0.488 / 0.488 / 0.488 V | 0.295 V, ss_1v08_m40c, 8 GHz | 0.245 V | extracted array | met |
| Polarity switch drop, LO running, 4 / 5.6 / 8 GHz (polarity_switch_drop, project row) | at most 0.1 V | 0.00875 / 0.00882 / 0.00897 V | 0.0129 V, ss_1v08_m40c, 8 GHz | 0.0871 V | extracted array | met |
| Nominal envelope step error with the LO running, 5.6 GHz (step_error_nominal, project row) | at most 2 % | 0.0420 % | 0.0790 %, ss_1v08_m40c, 5.6 GHz | 1.92 % | extracted array | met |
| Mixer gate swing in % of vdd, 4 / 5.6 / 8 GHz (lo_gate_swing, project row) | at least 80 % | 103 / 103 / 97.0 % | 92.9 %, ss_1v08_m40c, 8 GHz | 12.9 % | schematic | met |
| I to Q gate phase under mismatch, 8 GHz (quadrature_phase_mismatch, project row) | at most 5 deg | 30 mismatch samples | 4.91 deg, sample 22, 8 GHz | 0.0903 deg | schematic | met |
| Largest voltage across an LO chain or mixer device's terminals, LO running, 4 / 8 GHz (lo_device_voltage, project row) | at most 1.6 V | 1.35 / 1.34 V | 1.51 V, ff_1v32_85c, 4 GHz | 0.0865 V | schematic | met |
| Baseband pole, mixer parked (baseband_pole, project row) | 0.3 to 0.7 GHz | 0.393 GHz | 0.327 GHz, ss_1v08_m40c | 0.0267 GHz | extracted array | met |
| Carrier lead of Y over X in the pulse testbench (pulse prints y_lead_deg) | none | 89.9 deg | 89.0 deg, ff_1v32_85c | no limit | extracted array | printed |
| Wake-up to within 1% at code 63 (wake_up prints wake_code63_ns) | none | 38.8 ns | 48.4 ns, ss_1v08_m40c | no limit | extracted array | printed |
| Wake-up to within 1% at code 16 (wake_up prints wake_code16_ns) | none | 57.6 ns | 61.4 ns, ss_1v08_m40c | no limit | extracted array | printed |
| Wake-up to within 1% at code 8 (wake_up prints wake_code8_ns) | none | 70.7 ns | 72.1 ns, ss_1v08_m40c | no limit | extracted array | printed |
| Wake-up to within 1% at code 2 (wake_up prints wake_code2_ns) | none | 68.7 ns | 70.0 ns, ff_1v32_85c | no limit | extracted array | printed |
| Wake-up to within 1% at code 1 (wake_up prints wake_code1_ns) | none | 97.1 ns | 98.7 ns, ff_1v32_85c | no limit | extracted array | printed |
| LO leakage in the pulse testbench against the smaller pulse peak (pulse prints leakage_dbc) | none | -33.4 dBc | -32.0 dBc, ff_1v32_85c | no limit | extracted array | printed |
| Baseband pole with the LO switching at 5.6 GHz, taken by the model (model prints switching_pole_ghz) | none | 0.343 GHz | 0.247 GHz, ss_1v08_m40c | no limit | schematic with a DC current for the DAC | printed |
<!-- end of electrical characteristics -->

The mixer gate swing is taken from the lowest to the highest gate voltage, so it exceeds 100 % of vdd where the gate overshoots the rails. The drawn array alone (the envelope_dac configuration's array_step_error row, 30 mismatch samples) gives a worst step error of 0.263 % (sample 20) in the same CI run, and that configuration ended `SIGNOFF PASS`.

### Output power against LO frequency

![Peak output at full scale against LO frequency at each corner](datasheet_peak_output.png)

The lines are the model's peak output from 4 to 8 GHz (the weaker of the I and Q paths, from the model sweeps of `make sweeps`), and the circles are the transistor figures of the peak_output testbench at 4, 5.6 and 8 GHz. Each path is taken at full scale (amplitude 63, every weight 63) with the other path disabled. The plot's title and the table in Plots and their runs name the runs.

### Pulse shape

![The raised-cosine X then Y pair on the whole circuit at tt_1v20_25c](datasheet_pulse.png)

The pulse testbench plays the raised cosine as an X pulse and then as a Y pulse at 5.6 GHz, with the sequencer co-simulated. The envelope is demodulated against the LO after the leakage measured before the first pulse is subtracted, and the dashed curves are the fitted ideal 22 ns raised cosines. The shape error is the rms difference in % of the fitted peak, the worse of the two pulses.

### Wake-up and the settle count

The wake_up testbench releases power_down with lo_enable low and every segment enabled at weight 63, and measures the time until the baseband current stays within 1 % of its final value, at codes 63, 32, 16, 8, 2 and 1. The wake_up row is the worst of these, and the printed rows give codes 63, 16, 8, 2 and 1. Code 1 is the slowest at every corner.

| Code | tt_1v20_25c | ss_1v08_m40c | ff_1v32_85c |
|---|---|---|---|
| 63 | 38.8 ns | 48.4 ns | 46.3 ns |
| 16 | 57.6 ns | 61.4 ns | 58.7 ns |
| 8 | 70.7 ns | 72.1 ns | 71.7 ns |
| 2 | 68.7 ns | 65.3 ns | 70.0 ns |
| 1 | 97.1 ns | 88.5 ns | 98.7 ns |

Below code 8 the amplitude DAC runs its reference at five times the code's current through a second diode, so that the reference line settles on the larger current. Each time a path wakes or leaves code 0, every bit of its DAC is forced on for about 15 ns after the bias comes up, so the array's internal nodes charge at full scale, and the reference line then settles back onto its code. Until about 30 ns after power_down falls (28 to 40 ns from ff_1v32_85c to ss_1v08_m40c) each path therefore draws up to its full-scale current. That current flows to vss, because every segment stays disabled until a pulse, and the sequencer accepts a trigger only once ready has risen.

Set the settle count so that 8N cycles cover the worst wake-up at the lowest code of the sequence, because ready then rises only once the output has settled. From the CI run of commit b1d7e4a, N of 7 (56 ns) covers code 63, N of 8 (64 ns) covers code 16, and N of 10 (80 ns) covers codes 8 and 2. N of 13 (104 ns) covers code 1 with 5 ns to spare. These counts hold at the three CI corners. In `make crossed` on commit ef98540 code 1 took up to 123.6 ns (ss_1v08_85c), so over the whole operating range take N of 16 or more for code 1, or keep the default of 20. The crossed-corner results give only each corner's slowest code, so the counts for the other codes were not checked there. The default of 20 (160 ns) covers every measured code. Codes 3 to 7 run in the low range like codes 1 and 2 and codes 9 to 62 in the upper range like codes 8 to 63, and they are expected to fall between their measured neighbours, but they were not measured. The settling after an amplitude write while the macro is awake was not measured either, although the same settle count applies to it.

### Amplitude DAC transfer

![Amplitude DAC transfer at each corner](datasheet_amplitude_transfer.png)

The plot takes the path currents at codes 8, 16, 32 and 63 from the model bench's block run of each path at each corner, against the code 63 current (given in the legend). The wake_up testbench prints the same transfer on the whole macro, and the CI run of commit b1d7e4a gives 0.516 to 0.519, 0.260 to 0.264 and 0.131 to 0.134 of the code 63 current at codes 32, 16 and 8 over the three corners, where the ideal is 0.508, 0.254 and 0.127. At codes 2 and 1, which use the low range, it gives 0.0328 to 0.0337 and 0.0165 to 0.0169 (ideal 0.0317 and 0.0159). The design notes (Design notes, section Envelope DAC) trace the excess at low codes to drain-induced barrier lowering in the unit sources. No other code was measured on the whole macro, and the model bench's block runs also take codes 2 and 1, which the plot leaves out.

### LO leakage and lo_enable

With lo_enable high the LO reaches rf_out through the mixers. The pulse testbench measures this leakage before the first pulse, and its printed row gives it in dBc against the smaller pulse peak. At about 30 dB under a full-scale pulse it would drive the qubit between pulses. This macro has no leakage nulling, so the host must keep lo_enable low away from pulses, which parks every mixer switch on and keeps the LO off the mixer gates. The leakage with lo_enable low was not measured.

Parking costs an LO start before each pulse or each train of back-to-back pulses. The lo_startup row times the LO chain's start from the rise of analog_awake inside the macro, until the mixer gate's duty cycle is within 45 to 55 %, and this is under 10 ns at every corner. Its testbench drives analog_sleep and analog_awake directly and leaves out the bias block's power_down receiver. Scratch runs of the device_voltage testbench's sequence on commit b1d7e4a, outside CI, timed the start from the power_down pin with lo_enable already high, counting from the input of the kit buffer that drives the pin: analog_awake rises 2.0 to 4.6 ns later, and the start takes up to 11.8 ns at ss_1v08_m40c and 13.6 ns at ss_1v08_85c, both at 8 GHz. Write lo_enable high at least 9 cycles before the trigger, so that it lands 10 ns before the first segment enable. The pulse testbench writes it 16 cycles ahead, and that is the only lead that was simulated on the whole circuit. The start of a parked chain from lo_enable alone, with the macro awake, is not a row of its own. A parked chain's input stage stands still, and the same scratch runs timed its start from lo_enable at 1.6 to 8.4 ns, longest at ss_1v08_85c and 8 GHz. Write lo_enable low after busy falls on the last pulse.

### Sideband spectrum

![Energy spectral density of the raised cosine around the LO](datasheet_sideband.png)

The sideband_density row is a model row. The model bench plays the raised cosine through the sequencer as an X and as a Y pulse at 5.6 GHz, subtracts the leakage measured before the pulse, and takes the energy spectral density of each record. The row is the smaller peak-to-density ratio 250 MHz below the LO (marked). The plot shows at each corner the model's pulse with the smaller ratio, which is the row's figure, and for comparison the X pulse cut from the pulse testbench's transistor record at tt_1v20_25c, halfway to the Y pulse. In the runs that the plot names, the transistor record reads 51.6 dB at 250 MHz below the LO against the model's 57.2 dB, and further from the LO its density stays 40 to 65 dB under the peak where the model's falls lower. Only the model figure is judged, and the difference was not traced.

### Carrier phase error

The phase_error testbench holds eight static states (I+ and I- at 1:0, Q+ and Q- at 0:1, and four at 1:1) and a ninth at zero code for the leakage, which is subtracted, at 4, 5.6 and 8 GHz. The error is the largest difference of any state's phase from its ideal angle against the I+ state. Without mismatch it meets the 5 degree limit and the 2 degree stretch at every corner (the phase_error and phase_error_stretch rows). The printed row of the pulse testbench gives the lead of the Y pulse's carrier over the X pulse's on the whole circuit. The quadrature_phase_mismatch row gives the I to Q gate phase of the LO chains alone under mismatch at 8 GHz.

### Carrier phase error under mismatch

`make phase-mismatch` (outside CI, on commit c487a6b) ran the phase_error testbench at 8 GHz with 30 fixed-seed mismatch samples at tt_1v20_25c and ss_1v08_m40c. The page "Carrier phase error under mismatch" in doc/ gives every sample.

| Corner | Nominal | Least | Median | Largest | Samples above 5 deg |
|---|---|---|---|---|---|
| tt_1v20_25c | 0.65 deg | 0.74 deg | 2.93 deg | 7.29 deg | 2 of 30 |
| ss_1v08_m40c | 0.67 deg | 0.65 deg | 2.71 deg | 6.74 deg | 2 of 30 |

Under mismatch the carrier phase error misses the specification's 5 deg in 2 of 30 samples at each corner, seeds 6 and 19 at both. The misses come from the spread of the I path's full scale against the Q path's (about 8% sigma in the testbench's gain_imbalance_pct), which turns the four states at 1:1 away from 45 degrees, not from the LO quadrature, which stays within 4.6 deg. The nominal figure is within the limit at every corner. The row stays open on the pending list, and its repair is not made yet.

## Drawn array

![The drawn I-path envelope DAC](envelope_dac_layout.png)

The I-path envelope_dac (11 sub-DACs of 63 common-centroid units, their steering pairs, the polarity switch and a ring of dummies) is drawn by one Magic script from the kit's device generators. It is 144.9 by 184.8 um (26,782 um2). In the CI run of commit b1d7e4a it is clean in the kit's KLayout DRC and matches its schematic in the sign-off's LVS. The same cell serves the Q path. scripts/plot_layout.py draws the plot from the GDS that `make layout` writes. No other block is drawn, so the macro's outline, pin placement and total area are not defined yet.

## What was not measured

- Noise. No noise analysis was run, and ngspice's devices are silent in transient, so the output noise floor and the LO chain's added phase noise are unknown.
- The logic supply's power. Every power and current figure is of vdd alone.
- Wake-up at codes other than 63, 32, 16, 8, 2 and 1, and settling after an amplitude write while awake.
- LO leakage with lo_enable low. The time that a parked LO chain takes to start once lo_enable rises while the macro is awake, and the LO chain's start from the power_down pin, were timed only in the scratch runs above. The pulse testbench plays the start from lo_enable once, with lo_enable written 16 cycles ahead of the trigger, but does not time it.
- The sequencer's timing on the logic supply's own corners, its power, and its layout beside the macro. The stock flow times it alone at the kit's slow and fast Liberty corners.
- LO drive other than 0.4 V open-circuit amplitude from 50 ohm, and LO phases with amplitude or phase error at the pins.
- Mismatch on the peak output and the pulse shape, and on the carrier phase at 4 and 5.6 GHz and at ff_1v32_85c. Mismatch was simulated for the step error and the I to Q gate phase in CI, and for the carrier phase at 8 GHz at two corners outside CI.
- The output spectrum on transistors as a row. The sideband density is judged on the model alone.
- Harmonics at rf_out, the return loss of rf_out, and any load other than 50 ohm.
- The transformer as a drawn part. It is a lumped model with coupling 0.7 and Q of 10.
- Operation below -40 C. Slow process at -40 C stands in for cold operation, and no claim is made at 3 K.
- Supply ramps other than the bias_startup testbench's, and supply noise or IR drop on the macro's rails.

## Plots and their runs

`python3 -m scripts.datasheet` draws the four plots whose names begin with datasheet_ and rewrites the table of electrical characteristics. Give it the folder of a whole `signoff run signoff/cruxpulse.toml` (build/signoff/cruxpulse), or several folders of `signoff sim` runs that together hold every row and record it reads. It stops with an error, and writes nothing, when a row, a figure or a record is missing or cannot be read, or when two folders hold the same figure. With `--only plots` it draws the plots alone from the runs of single benches, and with `--only table` it rewrites the table alone. To regenerate both from a whole run, run it from the project's root.

    python3 -m scripts.datasheet build/signoff/cruxpulse --label "CI run of commit COMMIT"

The plots and the table of electrical characteristics on this page were drawn from a copy of the whole run folder (build/signoff/cruxpulse) of the CI run of commit b1d7e4a, and the peak output plot also from the model sweeps of `make sweeps` on commit b892b33. The table below is written by the generator and names the inputs of each plot.

<!-- plot sources: generated by python3 -m scripts.datasheet from build/ci/b1d7e4a/cruxpulse (CI run of commit b1d7e4a, .ci/run in a clean clone); do not edit -->
| Plot | Drawn from |
|---|---|
| datasheet_pulse.png | the pulse testbench's record at tt_1v20_25c in build/ci/b1d7e4a/cruxpulse |
| datasheet_peak_output.png | the peak_output figures in build/ci/b1d7e4a/cruxpulse, and the model's sweep in doc/model_sweeps.md (make sweeps, commit b892b33) |
| datasheet_amplitude_transfer.png | the model bench's block runs (model_parameters.txt) in build/ci/b1d7e4a/cruxpulse |
| datasheet_sideband.png | the model's X or Y pulse record (pulse_x.txt or pulse_y.txt, the one with the smaller rejection) in build/ci/b1d7e4a/cruxpulse, and the X pulse of the pulse testbench's record at tt_1v20_25c, cut at 106.2 ns, halfway to the Y pulse |
<!-- end of plot sources -->
