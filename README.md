# cruxpulse

cruxpulse is an XY pulse modulator hard macro in IHP SG13G2 for one transmon qubit. It plays a stored envelope as a staircase of baseband current on an I and a Q path, upconverts both paths with passive mixers, and sums them in a transformer into a shaped 4 to 8 GHz burst on a 50 ohm line. The envelope comes from a symmetric segmented DAC: each path holds 11 current sub-DACs whose 6-bit weights are the derivative of the wanted envelope, and a sequencer enables one sub-DAC per 1 GHz clock edge and disables them in reverse order. A path carries 0.5 mA at full scale. The macro runs from 1.08 to 1.32 V on sg13_lv devices between -40 and 85 C, and it sleeps between gate sequences.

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

The polarity switch is drawn inside envelope_dac, and the baseband filter sits between the DAC output and the switch.

## Results

The figures below come from one run of `.ci/run` in a clean clone of commit b1d7e4a, which ran `signoff run` on both configurations in signoff/. The table repeats the datasheet's table of electrical characteristics, which scripts/datasheet.py wrote from that run's folder, with two rows added: the drawn array's own step error from the envelope_dac configuration, and the carrier phase error under mismatch from `make phase-mismatch` outside CI. The limits are the specification's, and the rows marked as project rows are the project's own. The typical column is tt_1v20_25c, and the worst column is the worst over tt_1v20_25c, ss_1v08_m40c and ff_1v32_85c (and over the LO frequencies and mismatch samples where the row has them). The margin is the worst figure's distance from the limit. The I-path array is drawn, so every testbench simulates its extraction (with parallel units merged), and every other block is a schematic with junction areas and estimated wire loads. The model's rows are model figures: the real-number model takes its parameters from block runs at the same corner, which hold the extracted array, and model_agreement compares it with a transistor run. The sequencer's rows are logic figures: its logic bench and reset test in Icarus, and its stock flow.

| Row | Limit | Typical | Worst, where | Margin | Netlist | Status |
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
| Step error of the drawn array alone, 30 samples (array_step_error, envelope_dac configuration) | at most 2 % | 30 mismatch samples | 0.263 %, sample 20 | 1.74 % | extracted array | met |
| Carrier phase error at 8 GHz under mismatch, 30 samples at tt_1v20_25c and ss_1v08_m40c (make phase-mismatch, outside CI, commit c487a6b) | at most 5 deg | median 2.93 deg | 7.29 deg, tt_1v20_25c, seed 6 | -2.29 deg | extracted array | missed in 4 of 60 samples, pending |

The drawn array is clean in the kit's KLayout DRC and matches its schematic in the sign-off's LVS, and `signoff run signoff/envelope_dac.toml` ends `SIGNOFF PASS`. `signoff run signoff/cruxpulse.toml` ends `SIGNOFF OPEN`, with 27 of its 28 items passed. The one failure, the sequencer's setup slack after the stock flow (-0.063 ns), is on the pending list. The four planted faults are caught: a bias start-up sense device tied to the PMOS mirror node fails bias_startup, a baseband filter capacitor drawn a decade small fails baseband_pole, an unconnected bit track in the array fails LVS, and a drain register that shifts up instead of down, so that the segments are disabled in the wrong order, fails logic_bench (5,723 failed checks in a patched copy).

Wake-up is judged at codes 63, 32, 16, 8, 2 and 1, and code 1 is the slowest, 88.5 to 98.7 ns over the three corners. Below code 8 the amplitude DAC runs its reference at five times the code's current through a second diode, and each time a path wakes it forces full scale for about 15 ns after the bias comes up, so that the array's internal nodes charge. Before that repair code 1 took 297 to 565 ns, and the design notes give the causes and the attempts. The datasheet gives wake-up against the code and the settle count that covers it.

Every LO chain and mixer device stays within the kit's 1.6 V between any two terminals, asleep and awake with the LO running, at 1.51 V worst (ff_1v32_85c, 4 GHz). In sleep a PMOS diode holds the chains' NMOS gate bias 0.21 to 0.48 V under vdd, the input stage's NMOS-side feedback opens, and the driver's NMOS gate rests at vdd. A parked chain's input stage stands still. Before that repair the LO took the sleeping input stage's NMOS gate to 1.70 V at 1.32 V. The repair adds about 0.6 uA a chain to the sleep current, now 5.31 uA at ff_1v32_85c, and the design notes give the attempts.

The amplitude DAC's transfer, printed by wake_up, is 0.516 to 0.519, 0.260 to 0.264 and 0.131 to 0.134 of the code 63 current at codes 32, 16 and 8 over the three corners (ideal 0.508, 0.254 and 0.127), and 0.0328 to 0.0337 and 0.0165 to 0.0169 at codes 2 and 1 (ideal 0.0317 and 0.0159).

The model's peak output agrees with the transistors' within 0.15 dB at every corner (model -29.79 dBm, transistors -29.83 dBm at tt_1v20_25c). Its raised cosine rejects the density 250 MHz below the LO by 56.3 to 58.3 dB. The baseband pole is 0.33 to 0.45 GHz with the mixer parked, where the plan's sizing rule holds, but 0.25 to 0.42 GHz with the LO switching at 5.6 GHz, because a switching mixer's input resistance is higher. The model takes the switching pole while lo_enable is high, and the pulse rows, which see the switching pole, hold at every corner. The LO leakage is -32.0 dBc at ff_1v32_85c, so lo_enable must be low away from pulses.

`make sweeps` (outside CI, on commit b892b33) played the five waveform families of the cryogenic pulse modulator paper on the model at each corner, and doc/model_sweeps.md gives the results. The raised cosine rejects by 56.4 to 59.1 dB, the clipped raised cosine and the triangle by only 41 to 46 dB, and the model's peak output stays between -31.7 and -28.1 dBm from 4 to 8 GHz. No run failed.

The carrier phase error missed at ss_1v08_m40c (about 9 deg) until the polarity switch's gate drivers were sized for the switch gates. The 0.5 um drivers took 2.2 ns to turn the switches over after a polarity change on the extracted array, so both switches were off when the segments came on and the DAC charged the filter capacitor. The design notes give the cause and the runs.

The sequencer registers every host input once and acts on it one edge later, so the first segment enable rises four cycles after the trigger's sampling edge and a write lands three edges after its own. A write or sleep sampled with a trigger takes priority over it, and a refused amplitude write no longer restarts the settle count (review finding G5). Its user guide (rtl/README.md) gives every rule edge by edge. The logic bench plays the sequencer with the real-number model against a cycle reference written from those rules, with directed cases for every host operation and refusal and three random host runs of 2,000 cycles with fixed seeds, and passes 13,330 checks. The reset test, the sequencer's own testbench and the co-simulation deck pass 15, 26 and 9 checks. In the kit's stock OpenROAD flow at 1 GHz, timed at the slow and fast Liberty corners with a 5% derate, the routed sequencer (1,417 flip-flops, 4,211 cells, 101,539 um2) has no routing violation and +0.065 ns of hold slack, but misses setup by 0.063 ns at the slow corner behind one AND-OR gate and its wire. The design notes record eleven attempts at closing it, and the row stays open on the pending list.

The carrier phase error under mismatch at 8 GHz (`make phase-mismatch`, outside CI, on commit c487a6b, 30 samples at tt_1v20_25c and ss_1v08_m40c) has a median of 2.93 and 2.71 deg but misses 5 deg in 2 samples at each corner, up to 7.29 and 6.74 deg. The misses come from the spread of the I path's full scale against the Q path's, about 8% sigma, and not from the LO quadrature. doc/phase_mismatch.md gives every sample, and the row stays on the pending list for a later repair.

The datasheet, doc/datasheet.md, gives the macro's pins, host interface, operating conditions and electrical characteristics with its main curves for a chip integrator.

Each block's shortest testbench was also run once at corners that cross the specification's ranges (`make crossed`, outside CI, commit ef98540). Every row was met there, and doc/crossed_corners.md gives the figures. The tightest were the mixer gate swing at 81.4% of vdd (ss_1v08_85c, 8 GHz) and the peak output at -31.8 dBm (ff_1v32_85c with slow passives, 8 GHz). The slowest wake-up was 123.6 ns (ss_1v08_85c, code 1). The largest voltage across an LO chain or mixer device's terminals was 1.507 V (ff_1v32_85c with slow passives), and 1.483 and 1.497 V at ss and ff at 1.32 V and -40 C.

![The raised-cosine X then Y pair on the whole circuit at typical](doc/pulse_typical.png)

The plot is drawn by scripts/plot_pulse.py from the pulse testbench's record of that CI run at tt_1v20_25c. The envelope is demodulated against the LO, and the dashed curves are the fitted ideal 22 ns raised cosines.

Rows that are not met at every corner, and every part not built yet, are listed in signoff/pending with their reasons. Only `SIGNOFF PASS`, the last line of a `signoff run`, is signed off. The current state of the macro's configuration is `SIGNOFF OPEN`.

`signoff run --release` was run once on each configuration, in the same clean clone of commit abe7151 after its CI run. `signoff run signoff/envelope_dac.toml --release` ends `SIGNOFF PASS`. `signoff run signoff/cruxpulse.toml --release` ends `SIGNOFF FAIL`, with 26 of 27 spec items passed and all three faults caught, because at a release an open item fails, and flow_setup (-0.063 ns) is open. No release of the macro can be cut until the sequencer's setup is met.

![The drawn I-path envelope DAC](doc/envelope_dac_layout.png)

The layout plot is drawn by scripts/plot_layout.py from the GDS that `make layout` writes, on axes in um. The array is 144.9 by 184.8 um (26,782 um2).

## Use

You need this machine kind's tools on the path: ngspice 45 with its ivlng co-simulation library, Icarus Verilog, Yosys, OpenSTA, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, Python 3 with NumPy (and matplotlib for the plots), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. signoff judges every row against the specification's limits and corners; its last line is `SIGNOFF PASS`, `SIGNOFF OPEN`, `SIGNOFF FAIL` or `SIGNOFF ERROR`, and only `SIGNOFF PASS` is signed off.

Play the raised-cosine pair on the whole circuit at typical, with the sequencer co-simulated, and plot the burst and its envelope into build/pulse.png:

    make pulse

Run the project's tests, the whole sign-off of each configuration in signoff/, and print the open items:

    make test

CI runs `.ci/run`, which installs what the project uses and calls `make test`. `make test` draws the array first (`make layout`, about 1.3 CPU-minutes in Magic). The CPU time of each testbench is given below. `make pulse` takes about 13 CPU-minutes for the testbench at tt_1v20_25c, and 1.3 more in a fresh clone to draw the array.

Run each block's shortest testbench once at the crossed corners, outside CI, and write doc/crossed_corners.md:

    make crossed

Run the sequencer's logic bench with the model and its reset test, or take the sequencer through the kit's stock flow into build/flow/run, as the sign-off does:

    make logic
    make flow

Run the carrier phase error at 8 GHz with 30 mismatch samples at tt_1v20_25c and ss_1v08_m40c, outside CI (about 95 minutes on three cores), and write doc/phase_mismatch.md:

    make phase-mismatch

Run the model's block runs at each corner, then play the five waveform families of the cryogenic pulse modulator paper and sweep the peak output from 4 to 8 GHz on the model, outside CI, and write doc/model_sweeps.md:

    make sweeps


## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block. modulator is the whole macro, modulator_core is the macro without its segment drivers, and envelope_path is one path's reference, DAC and filter |
| layout/ | The Magic script that draws the I-path envelope_dac on the kit's device generators, and its extraction script |
| rtl/ | The sequencer in SystemVerilog, its d_cosim wrapper and its user guide |
| flow/ | The short script that takes the sequencer through the kit's stock OpenROAD flow, its settings, constraints and timing report |
| model/ | The real-number SystemVerilog model of the macro, its Icarus testbench, and the make targets of the sweeps and the model's tests |
| benches/ | One ngspice testbench per row, shared testbench fixtures, in benches/model the model's block runs, and the sequencer's logic bench with its cycle reference |
| scripts/ | The burst envelope measurement, the model bench with its block runs, runner, spectrum measurement and sweeps, the pulse and layout plots, the host sequence and timeline generator, the crossed-corner report, the logic and flow benches, the datasheet's generator and the mismatch report of the phase error |
| signoff/ | The two sign-off configurations, the specification's limits and the pending list |
| corners/ | The crossed corners, outside CI |
| tests/ | Tests of the measurement scripts, the model and the sequencer, testbench inputs in tests/cases and the planted faults in tests/faults |
| doc/ | The datasheet, the design review table, the design notes, the crossed-corner results, the model sweeps, the phase error under mismatch and the plots |

## Testbenches

The whole-circuit testbench (pulse) runs the modulator with every block as transistors and the sequencer in Icarus through ngspice's d_cosim. The wrapper takes one input vector, and its 108 output bits leave as four ports listed from bit 107 down, because ivlng passes at most 32 bits a port (rtl/README.md gives the bit tables). A host sequence writes both amplitudes and a 56-cycle settle count, wakes the macro, stores the raised cosine (weights 9 26 41 53 60 63 60 53 41 26 9) as an X waveform on I and a Y waveform on Q, starts the LO at 62 ns with lo_enable landing 11 ns before the leakage window, and triggers X and Y back to back. scripts/host_stimulus.py holds that timeline and writes both the host file and the include that sets the LO start and the leakage window in the deck, and the deck writes its LO frequency and timeline beside its record for the measurement and the plot. The segment enables reach the macro through kit inverters on vddd. The weights, amplitudes, polarities, lo_enable and power_down, which change only between pulses, come through a bridge and 3 kohm. scripts/envelope.py demodulates rf_out against the LO, subtracts the LO leakage measured before the first pulse, fits each pulse's gain and delay to an ideal 22 ns raised cosine centred on the top step, and reports the rms error in % of the fitted peak, the worse of the two pulses. It also reports the carrier lead of Y over X, the mean vdd power over both pulses, and the LO leakage in mV and in dBc against the smaller pulse peak. ngspice lowers trtol to 1 in any deck with XSPICE devices, so the testbench sets xtrtol to 14.

The static testbenches (peak_output, phase_error, wake_up, step_error, step_nominal) drive the modulator core's steering gates from the testbench through 100 ohm, because the segment drivers only matter at edges, which these testbenches do not measure. peak_output also reads the unit sources' drains, which the layout names, against a replica unit's Vdsat, and the polarity switch's drop. sleep_current uses the whole macro with every logic input in its worst sleeping state, once from vddd and once from the far end of the logic supply range. Both macros start awake at code 63, drop both codes to 0 at 15 ns and sleep from 35 ns. The testbench prints the current that code 63 adds over code 0, which is the two paths' full scale and which a macro with a dead bias lacks, and the sleep current from 1 to 2 ms after power_down rises, because at ss_1v08_m40c the array's drains settle on leakage alone. array_step holds the drawn array alone with its next stage, and quadrature runs the four LO chains with their mixers under mismatch. device_voltage runs the four LO chains with the bias block, and both mixers with 0.5 mA of DC through the filters and polarity switches, while the LO runs and the macro goes from sleep to parked, running, sleep with lo_enable high and running again. It reads the largest voltage between any two terminals of every LO chain and mixer MOS, asleep and awake, against the kit's 1.6 V.

The model bench (model) is a command bench that runs scripts/model_bench.py at each corner. It simulates the decks of benches/model through the sign-off's corner header and netlist, with the drawn array as its extraction: the path currents at codes 1, 2, 8, 16, 32 and 63 and of one unit, and each path's baseband pole with the mixer parked, from a DC sweep and an AC run; the wake-up at codes 63, 16, 8, 2 and 1, fitted as a dead time and one exponential; the four LO chains, both mixers, polarity switches and filters and the transformer with a DC current in place of each DAC at 4, 5.6 and 8 GHz, which give the mixers' gain and phase, the LO leakage and the baseband pole with the LO switching; and the transformer alone from 4 to 8 GHz. It writes model_parameters.txt into its run folder, compiles model/cruxpulse_model.sv with those parameters in Icarus, and plays the raised cosine through the sequencer as an X and as a Y pulse, each in its own record. scripts/spectrum.py takes each record's energy spectral density, after the leakage measured before the pulse is subtracted, and the bench prints the smaller rejection 250 MHz below the LO (rejection_db). The model's static full-scale peak at 5.6 GHz is compared with a run of the peak_output testbench on transistors that the bench makes itself (peak_agreement_db). The model takes the parked pole while lo_enable is low and the switching pole while it is high.

The logic bench (logic) is a command bench with no corner. scripts/logic_bench.py compiles and runs benches/logic_tb.sv, which plays the sequencer with the real-number model in Icarus against a cycle reference written from the sequencer's user guide (directed cases for every host operation and refusal, and three random host runs with fixed seeds), and tests/rtl/reset_tb.sv. It prints the logic bench's failed checks and the reset test's unknown outputs. The flow bench (flow) runs flow/run.sh, which takes the sequencer through the kit's stock OpenROAD flow at 1 GHz with the slow and fast Liberty and a 5% derate, and prints the routed sequencer's worst setup and hold slack over both corners and the router's violations. The sequencer's user guide (rtl/README.md) describes both.

Every testbench with the LO running holds its timestep to a fixed fraction of the LO period, with trapezoidal integration, reltol 2e-3 and trtol 14 in the deck. pulse, peak_output and step_nominal take a 14th of the period, and phase_error a 17th, because its sub-degree figure is the most sensitive to the step. Unbounded steps rejected about a quarter of the timepoints. Against a run at reltol 1e-4 with 2 ps steps, phase_error reads 0.69 against 0.72 degrees at tt_1v20_25c and 8 GHz, and 1.52 against 1.26 degrees at ff_1v32_85c and 4 GHz. step_error and array_step sweep the number of enabled segments in one DC sweep for each mismatch sample. The design notes give the comparison runs.

One whole run of `.ci/run` in a clean clone of commit 1b8c049, with an empty HOME, took 26.0 minutes on 8 cores and 119 CPU-minutes (user time), inside the 150 CPU-minutes that the whole of `make test` must fit in. The pulse testbench took 15 to 16 minutes a corner, inside its 30, and the flow bench 8.8 minutes, inside its 30. The circuits and testbenches are those of commit b1d7e4a, whose whole run on an earlier machine took 18.6 minutes and 90.2 CPU-minutes, so this machine is about a third slower. The table gives the elapsed minutes of each testbench's runs in the run of 1b8c049 (from each run folder's first to its last file), summed over its runs. The runs shared the 8 cores at the sign-off's default parallelism, so these minutes are close to the CPU time, except for the flow, which runs OpenROAD on two threads. The model bench's minutes hold its block runs, its transistor peak run and the model in Icarus.

| Testbench | Runs | Minutes |
|---|---|---|
| pulse | 3 | 47.0 |
| phase_error | 9 | 19.2 |
| peak_output | 9 | 9.8 |
| device_voltage | 6 | 9.1 |
| flow (two threads) | 1 | 8.8 |
| model under fault_circuit_model | 3 | 8.4 |
| model | 3 | 6.9 |
| step_nominal | 3 | 6.6 |
| quadrature | 30 | 3.6 |
| array_step (envelope_dac configuration) | 30 | 2.4 |
| lo_startup | 9 | 2.4 |
| step_error | 30 | 2.4 |
| wake_up | 3 | 2.2 |
| sleep_current | 3 | 1.5 |
| bias_startup under fault_circuit | 3 | 1.3 |
| bias_startup | 3 | 1.1 |
| logic | 1 | 0.2 |
| logic under fault_logic | 1 | 0.2 |
| lo_stability | 3 | 0.0 |

`make layout` takes about 1.3 CPU-minutes, once for the build and once more in the layout fault's copy. The sequencer's tests, the Python tests (54 s in the run of 1b8c049), DRC, LVS and extraction take a few minutes more. `make sweeps` takes about 7 CPU-minutes for the model's block runs at the three corners and half a minute a corner for the sweeps.

