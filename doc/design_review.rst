Design review
=============

The plan was read by reviewers who had no part in it, each with the requirement and the plan alone. They worked concrete cases through it by hand with the kit's model and Liberty figures. No circuit was simulated in the review. A second reading of the plan and the requirement added the cases S1 and S2. Every finding below has a fix in the design, and the last column names the test or run that covers it. A run named here is listed with its figures in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - An X pulse (I 63, Q 0) followed at once by a Y pulse (I 0, Q 63). With amplitude codes applied one cycle before the first enable, vbp (17 to 50 ns to move) let the Y pulse play at about a quarter of its area and turned its axis by tens of degrees. Opening weight switches released about 0.26 pC into vbp.
     - Amplitude codes are sequence registers with a settle count, and code 0 pulls vbp to vdd. Each waveform holds its own weights, path enables and polarities, so the axis changes within a cycle. Every unit conducts all the time, steered to its segment or to vss.
     - The pulse testbench plays X then Y back to back and prints the shape error of both and the lead of Y over X. The sequencer's own tests refuse a trigger during the settle count.
   * - R2
     - high
     - With the LO static, self-biased LO chains leave every mixer gate near vdd/2, so at ss_1v08_m40c two 8/0.13 switches pass about 6 uA of the 0.64 to 1.0 mA, and static testbenches measure a clipped DAC.
     - lo_enable low parks every mixer switch on. Static testbenches run parked, and testbenches with the LO start parked and enable it in the transient.
     - The wake_up testbench prints the lowest of the four parked mixer gates in % of vdd at every corner (mixer_gate_parked, at least 90%). wake_up and step_error run parked.
   * - R3
     - high
     - Sequencer at the slow Liberty with a 5% derate: the registered select drove about 80 mux selects (slack -0.39 ns), a bidirectional shift register's direction mux took 1.04 ns, and a 256-cycle binary wake counter 1.15 ns.
     - Fill and drain shift registers with enables from flops, the waveform's words registered into output flops before the first enable (three-cycle latency), the select duplicated per group of eight, and a prescaled settle counter.
     - One recorded synthesis and OpenSTA run against the slow Liberty at 1 GHz with a 5% derate (the sequencer's user guide). The flow_setup and flow_hold rows follow with the stock flow.
   * - R4
     - high
     - Wake-up at low codes. With a 4 pF gate line the analog wake-up at ss_1v08_m40c was 127 ns at code 63, 293 ns at code 16 and 501 ns at code 8, and a fixed 256-cycle ready counter made even code 63 unusable before 258 ns.
     - Unit area cut to about 0.15 um2 (gate line about 2 pF). The settle count defaults to 160 cycles and is a register. The datasheet gives wake-up against the code.
     - The wake_up testbench at code 63, printing codes 16 and 8. The sequencer's own tests check ready at the default and at a written settle count.
   * - R5
     - medium
     - A static step bench with one operating point per level, alterparam and reset, would redraw the mismatch at each reset, so each draw's gain error would look like a step error.
     - One DC sweep per sample over the number of enabled segments, with no alterparam or reset, so each draw holds for all 12 levels. Separate operating points fell back to gmin stepping and cost more than a transient, while the sweep starts each level from the last one's solution and costs half a transient.
     - The step_error and array_step testbenches.
   * - R6
     - low
     - The output budget: 0.32 mA into 50 ohm is -25.9 dBm, the transformer gain is 0.46 at 4 GHz, and a constant-gm reference runs 30 to 40% low at -40 C, so the worst case is near -34 dBm.
     - Budget restated with 6 dB of margin. The bias holds its current within about 30% over corners.
     - The peak_output row at ss_1v08_m40c and 4 GHz.
   * - R7
     - low
     - A 100 ohm series resistor in front of a current source set no pole. The pole came from the shunt capacitor against the mixer's input resistance and moved from 0.35 to 1 GHz over corners.
     - The series resistor dominates the mixer's input resistance, so the pole stays within 0.3 to 0.7 GHz.
     - The model bench's AC run of each path with the mixer parked, at every corner (row baseband_pole, 0.3 to 0.7 GHz). The same bench prints the pole with the LO switching, which is lower (0.24 GHz at ss_1v08_m40c and 5.6 GHz), and the model takes that one while lo_enable is high. The planted fault fault_circuit_model, a filter capacitor a decade small, fails the row.
   * - R8
     - low
     - Two plain inverters give the steering pair make-before-break only when enabling. When disabling, both devices are briefly off and the segment node glitches by 20 to 40 mV.
     - The segment driver's cross-coupled NOR pair always pulls the turning-on gate low before the other rises, at both edges.
     - Shape error of the pulse testbench at every corner.
   * - R9
     - low
     - The staircase's top level lasts one cycle. A two-cycle top would cost 3.7% of the 5% shape budget against a 22 ns raised cosine.
     - 11 enable edges then 11 disable edges, top level for one cycle, reference centred on it.
     - The sequencer's own tests check the enable sequence cycle by cycle.
   * - R10
     - low
     - The segment steering device's |Vgs| is 0.65 to 0.75 V at ss_1v08_m40c unless it runs near weak inversion, which leaves under 0.3 V across the unit source.
     - The steering device is sized near weak inversion, and every steering device sits in a well tied to its segment node.
     - peak_output's unit_headroom row and the step_error_nominal row at every corner with the LO running. step_error itself runs its 30 samples at the typical corner only, so it does not cover this case.
   * - S1
     - medium
     - vdd and vddd may differ, but every corner sets them equal. At vdd 1.32 V and vddd 1.08 V, fast and hot, asleep after a waveform with every weight at 63, each vdd receiver's PMOS sees 0.24 V of gate drive and leaks about 300 times its off current, some 20 uA for 66 receivers.
     - Every vdd receiver of a logic input is gated by analog_awake, with its output held at vdd or the leaking PMOS in series with one held fully off.
     - The sleep_current testbench runs a second macro whose logic levels come from the far end of the logic supply range, with every weight high, and reports the worse (row sleep_current_far_logic, 2.46 uA at ff_1v32_85c in the CI run of commit 27d8d06).
   * - S2
     - medium
     - The host asserts trigger and writes an amplitude register in the same cycle. Both were legal, so the pulse played on a drifting amplitude line with no error flag.
     - A write in the same cycle as an accepted trigger is refused and sets load_error.
     - The sequencer's own tests play that cycle (tests/rtl/sequencer_tb.sv). The logic_bench row, not built yet, takes the same case.

Review of the first cut
-----------------------

The first cut on transistors was read as netlists and testbenches against the requirement, probed with short runs at one corner and profiled, and its sequencer was played against its user guide with random and directed host sequences. These findings F1 to F7 were repaired in the corner work.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - I path at code 63, every weight 63, at ss_1v08_m40c with the LO running. The mixer input averaged 0.21 V at 4 GHz and 0.46 V at 8 GHz, the NMOS polarity switch (source behind the filter resistor) dropped 0.64 V, the DAC output reached 0.98 V, the unit sources left saturation and the baseband current fell to 68% (4 GHz) and 10.5% (8 GHz) of its parked value.
     - The full-scale current is halved to 0.5 mA (a reference diode of 128 units), and the baseband filter now sits between the DAC output and the polarity switch, whose 40 um NMOS have their source at the mixer input. Plan changes 1 and 2 below.
     - peak_output prints unit_headroom_v (least Vsd minus Vdsat of the unit sources) and polarity_drop_v at every corner and LO, rows unit_headroom and polarity_switch_drop. step_error_nominal holds the staircase with the LO running.
   * - F2
     - high
     - lo_startup judged the duty cycle only, so it passed a mixer gate swinging 0.39 to 0.66 V at ss_1v08_m40c and 8 GHz.
     - lo_startup prints the settled gate swing in % of vdd.
     - Row lo_gate_swing, at least 80% of vdd at every corner at 4, 5.6 and 8 GHz.
   * - F3
     - medium
     - step_error has 30 samples, so it runs at the typical corner only and no step-error figure existed at a temperature end.
     - A nominal step testbench with the LO running at 5.6 GHz, 4 ns a level.
     - Row step_error_nominal at every corner.
   * - F4
     - medium
     - The pulse testbench read the LO leakage from 190 ns while the LO chain was still re-biasing after lo_enable at 188.5 ns, and phase_error read its zero-code state 7 ns after the LO started, inside the 11.5 ns start-up at ss_1v08_m40c and 8 GHz.
     - The host now programs a 56-cycle settle count, the LO starts at 62 ns and lo_enable lands at 63.5 ns, 11 ns before the leakage window at 74.5 ns. phase_error starts its nine states at 14 ns, 12 ns after the LO starts, and peak_output opens its first window 16 ns after the LO starts.
     - The pulse and phase_error testbenches, with the LO start-up given by lo_startup.
   * - F5
     - medium
     - Sequencer: while idle the word outputs mixed two successive selects for a cycle, a reset_n pulse shorter than a clock period left the store's old words, a clear of the error flags hid triggers refused on its own edge and the next, and a settle-count write on the sleep-release edge was unspecified.
     - Fixed in the RTL, with the clear's rule and the settle-count rule written into the sequencer's user guide.
     - tests/rtl: idle_select_whole_words, short_reset_pulse, clear_then_refused_trigger and settle_write_with_wake.
   * - F6
     - medium
     - CI took about 230 CPU-minutes, past 120 minutes on a 2-core machine, and the pulse testbench about 58 CPU-minutes a corner.
     - The weight channels of the segment driver lose their overlap (924 to 396 devices), the pulse testbench's static logic inputs come through a bridge and 3 kohm instead of kit inverters, and step_error and array_step take one DC sweep a sample. Every testbench with the LO running holds its timestep to a fixed fraction of the LO period with trapezoidal integration and looser truncation control (reltol 2e-3, trtol 14), a 14th of the period and a 17th in phase_error, which removed the rejected timepoints (the design notes compare these settings with a run at reltol 1e-4 and 2 ps steps). wake_up takes steps of up to 1 ns. The extraction drops capacitors under 0.1 fF, and the pulse, peak_output and step_nominal testbenches run for less simulated time.
     - CPU-minutes by testbench in the README, from one whole run.
   * - F7
     - low
     - The amplitude DAC is non-linear at ss_1v08_m40c (code 16 gives 0.286 of full scale, code 8 gives 0.150).
     - Not corrected, because the cause is the 0.3 um units' drain-induced barrier lowering in weak inversion (the units' Vsd sits below the reference diode's at code 63 and above it at code 8), and a cascoded reference at the units' Vsd is not cheap. A unit at a fixed Vsd tracks the code within 2.4%. The drawn array, whose units are 0.5 um devices like the diode's, gives 0.519, 0.264 and 0.134 at ss_1v08_m40c.
     - wake_up prints transfer_code32, transfer_code16 and transfer_code8 at every corner, and the model bench's block run measures the transfer at codes 8, 16, 32 and 63 at every corner and gives it to the model.

Review of the changed plan
--------------------------

The repair of F1, F2 and F6 changed the plan in four places: the full-scale current is halved to 0.5 mA a path by a reference diode of 128 units, the baseband filter moves ahead of the polarity switch (one shunt cap_cmim and one series rppd a path, polarity switch of two 40/0.13 um NMOS at the mixer input), the weight channels of the segment driver become a NAND and an inverter without overlap, and the LO chain is resized for its swing at ss_1v08_m40c. One reviewer who had no part in the design got the requirement and the changed plan alone, worked cases through it by hand and with single-device runs of the kit's models, and reported the findings below. The review ran while the first of these changes went into the circuits, and none of its findings asked for a change to them.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - C1
     - high
     - The changed plan gave the LO chain no sleep state. A self-biased stage held at its trip point draws 72 uA at ff_1v32_85c, so four chains of two stages would draw about 0.58 mA against 20 uA.
     - The resized chain keeps the power-down of the first cut: a footer opens each stage and a PMOS pulls the stage and, through its feedback resistor, its input to vdd, so no current flows with the LO static or running. The plan now says so.
     - sleep_current at every corner, with the LO static.
   * - C2
     - medium
     - The output budget's arithmetic was 1 dB low (0.146 mA into 50 ohm is -32.7 dBm, -30.3 dBm at 8 GHz). A raw time-domain peak would also read commutation harmonics, which the transformer passes with more gain, and at ss_1v08_m40c and 8 GHz a 60 ps commutation would leave only about 1 dB of margin.
     - Budget restated. peak_output already takes one DFT bin, the correlation with the LO over 12 whole periods, so no harmonic enters the figure. Its code is the specification's full scale (amplitude 63, every weight 63). The LO chain's swing at 8 GHz is held by its own row.
     - peak_output at every corner and LO, and lo_gate_swing.
   * - C3
     - medium
     - Estimated wake-up at low amplitude codes at ss_1v08_m40c: 135 ns at code 16, 261 ns at code 8 and 506 ns at code 4.
     - None needed for the specification's row, which is at code 63. The wake_up testbench measured 52 ns at code 16 and 76 ns at code 8 at ss_1v08_m40c (commit 3776cd5), well inside the estimate, and the settle count is a register, so a sequence at a low code can wait longer. The datasheet gives wake-up against the code.
     - wake_up, which prints codes 16 and 8 at every corner.
   * - C4
     - low
     - The unit's current still moves about 30% per volt of Vsd at 0.42 V, so Vsd minus Vdsat above zero does not show that the current is right, and the unit-to-diode ratio moves by 0.97 to 1.08 over corners, which is a gain error of up to 5% against absolute LSBs.
     - Step error is defined after one best-fit gain, as before, so a gain error common to every level does not count. The staircase itself is measured with the LO running at every corner.
     - step_error_nominal at every corner, and the peak output's spread over corners.

Review of the changed LO chain
------------------------------

The LO chain's split-gate bias (plan change 4) was fixed while it was being tried, so its review came after the first runs of it, not before. One reviewer who had no part in the design got the requirement and a description of the changed chain alone, rebuilt one chain from that description in ngspice with the kit's models, and reported the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - L1
     - high
     - The description switched off only the two bias branches in sleep. If the trip-point replica or the NMOS steal device kept a source at vss, the replica node floats to vdd in sleep, the steal device pulls bias_n down and each chain draws 99 uA at tt and 120 uA at ff_1v32_85c, or a replica without a footer draws 20 uA a chain at ff.
     - The netlist already has the fix: the replica's NMOS and the NMOS steal device sit on the bias footer, and every bias branch is open in sleep. The reviewer's rebuild wired that way draws 0.13 uA a chain at ff_1v32_85c.
     - sleep_current at every corner, with the LO static.
   * - L2
     - low
     - The steal devices do not bring the gate biases back to the trip point at tt, and at ff_1v32_85c the biases cross to the wrong side of it by about 0.04 V, because the steal current moves faster with the corner than the 11 kohm feeds. A chain draws about 1.36 mW at tt and 5.6 GHz in the rebuild, against the planned 1.2 mW.
     - None in the circuit, because the swing holds at every corner (at least 91% of vdd at 8 GHz) and the whole macro stays well inside its 10 mW limit. The chain's power is 1.22 mW at tt and 5.6 GHz in the project's own run.
     - lo_gate_swing at every corner and LO, and active_power at tt.

Review of the corner stage
--------------------------

The corner stage was read as netlists, testbenches and sign-off configurations, its whole-circuit pulse records were demodulated and plotted at ss_1v08_m40c and ff_1v32_85c, and its sequencer was played against its user guide with random and directed host sequences. G1 to G4 are repaired with the model, and G5 with the sequencer's stock-flow work.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - G1
     - medium
     - A macro that draws nothing passed sleep_current, whose figures are printed as they are and which never showed the macro awake before power_down rose.
     - The two macros of the testbench now start awake at code 63, drop both codes to 0, and then sleep. With the LO static the LO chains alone draw 1.5 to 3.8 mA whether or not the bias has started, so the awake total cannot tell an unbiased macro. The testbench prints the current that code 63 adds over code 0, which is the two paths' full scale. The sleep window opens 1 ms after power_down rises, because at ss_1v08_m40c the array's drains and the LO chains' trip-point nodes settle on leakage alone.
     - Row awake_current, at least 900 uA at every corner (the two paths' 1 mA less the bias's 8% spread). A copy of the ss_1v08_m40c testbench with the bias core held off read 1,489 uA of total awake current but -0.12 uA added by code 63.
   * - G2
     - medium
     - LO leakage is the carrier itself, so it drives the qubit on resonance while lo_enable is high. The pulse testbench read 0.154 mV against a 6.31 mV peak at tt_1v20_25c, and no figure held it.
     - The pulse testbench prints leakage_dbc against the smaller pulse peak. The model takes the leakage at 4, 5.6 and 8 GHz from its mixer block run and adds it while the macro is awake and lo_enable is high. The host's rule that follows from it (lo_enable low away from pulses) belongs in the datasheet.
     - The pulse testbench's leakage_dbc at every corner, and the model bench's leakage_mv.
   * - G3
     - low
     - The pulse testbench's timeline was written in four places that had to change together (the stimulus script, the deck, the post line and the plot line).
     - scripts/host_stimulus.py holds the timeline and writes the include that the deck reads. The deck writes its LO frequency and timeline beside its record, and the envelope measurement and the plot read them from there, so neither the post line nor the plot line holds a number.
     - make stimulus-check, which regenerates the host file and the include and compares both with the committed ones, the envelope script's tests of a missing or garbled timeline, and the pulse row.
   * - G4
     - low
     - The layout plot had no scale, and no document gave the drawn array's size or area.
     - scripts/plot_layout.py draws the array on axes in um and prints its size, 144.93 by 184.80 um (26,782 um2).
     - doc/envelope_dac_layout.png. The datasheet, which gives the size and area, is not written yet.
   * - G5
     - low
     - A pulse plays, sleep is raised for two cycles and released while busy is still high, the settle count is 1, and an amplitude write is sampled four and five edges after the release. The write is refused, but the restart registers reload the settle counter anyway, so ready returns five cycles later than 8N cycles after the release.
     - Repaired. The restart registers take an amplitude write only when no pulse plays, as the settle state does, and the sequencer's user guide says that a refused amplitude write leaves the count running.
     - The logic bench's case g5_refused_amplitude_write (the write four, five, and four and five edges after the release, ready exactly 8N cycles after it) and its random host sequences against the cycle reference.

Sequencer for the stock flow
----------------------------

To close timing at 1 GHz in the stock flow, the sequencer's plan changed: every host input is registered once before the logic acts on it, so every host-visible latency grows by one edge, a write or sleep sampled with a trigger takes priority over it, a refused trigger is flagged two edges after its sampling edge, the accept decision is repeated in lanes with their own register copies, and the store is read in two AND-OR steps. One reviewer who had no part in the change read the requirement and the changed plan alone, and worked host sequences and the slow-corner budget through it by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - H1
     - high
     - The plan's rule of one multiplexer or two light gates per cycle does not close at the slow corner. With 0.05 ns uncertainty, 0.08 ns of skew and derate, a 0.19 to 0.26 ns setup and a 1.05 derate, 0.58 to 0.65 ns remain for clock-to-output and logic, so a write enable copy at three loads into a 0.33 ns multiplexer, or a lane decision of two AND-OR gates, misses by 0.06 to 0.18 ns before wire delay.
     - Partly repaired. Every stage is one AND-OR gate, one multiplexer or one AND gate behind a register with at most about five loads: the select registers keep both values of each bit, are loaded through one AND-OR gate from a hold and a follow register, and drive three read gates each; the write requests are set while clearing, so that each write enable is one AND gate; the sampled write data has a copy per waveform; the word field is predecoded in halves on the way in. After routing, setup still misses by 0.063 ns at best, behind one AND-OR gate and its wire, and the row stays open on the pending list. The design notes record eleven attempts.
     - Row flow_setup, the worst setup slack of the routed sequencer over the slow and fast corners.
   * - H2
     - medium
     - An input may change 0.6 ns after the rising edge at the clock pin, while the registers see that edge about 0.85 ns after it at the slow corner, so the input registers miss hold by about 0.3 ns without padding. The fast corner passes, so a repair at the fast corner alone inserts nothing.
     - The flow repairs hold at both corners. Its repair had refused every hold fix because it reached for the kit's 0.6 ns delay cells, which broke the input registers' setup, so the flow keeps those cells out and the repair pads the input registers with buffers.
     - Row flow_hold, the worst hold slack of the routed sequencer over both corners.
   * - H3
     - medium
     - An output budget of 0.7 ns from the mean clock arrival cannot be written against the clock port, because the mean arrival is about 0.8 ns at the slow corner and 0.4 ns at the fast one, so no single latency serves both.
     - The constraints take the outputs against the clock pin of the register nearest the mean arrival at each corner (set_output_delay with a reference pin), which is the budget the plan states.
     - Rows flow_setup and flow_hold, whose worst paths include the output ports.
   * - H4
     - medium
     - A clear and a trigger are sampled on the same edge. The trigger is refused and flagged two edges later, and the clear, which lands one edge after that, would remove the flag of a request sampled on the clear's own edge.
     - No fault in the design: the plan left out that the flag logic keeps every trigger refused on the clear's sampling edge or the edge after it, with one register per edge. The sequencer's user guide states the rule.
     - The logic bench's case clear_then_refused_trigger (a trigger on the clear's edge and one, two and three edges after it) and its random host sequences against the cycle reference.
   * - H5
     - medium
     - Sleep and a trigger are sampled on the same edge. The trigger was accepted, because ready falls only on the next edge, and the pulse played into a macro that was powering down. The plan also gave no rule for sleep raised while a pulse plays.
     - A trigger sampled with sleep high is refused and flagged, as one sampled with a write is. Sleep raised while busy lets the pulse play to its end powered down, so the guide tells the host to raise sleep only while busy is low.
     - The logic bench's case of a trigger sampled with sleep, and its random host sequences against the cycle reference.

Wake-up at low codes
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - W1
     - high
     - Code 1 woke in 297 to 565 ns. vbp and the array's nodes charged on 11 nA a unit.
     - Low range below code 8 and a full-scale wake kick in the amplitude DAC.
     - wake_up, worst of codes 63 to 1.

Review of the changed amplitude DAC
-----------------------------------

One reviewer who had no part in the change read the requirement and the changed plan of the amplitude DAC alone, and worked cases through it with single-device and small-circuit runs of the kit's models, without the array's internal nodes.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - K1
     - high
     - In sleep with a code of 8 or more held, the range node's pull-down would fight its awake-gated pull-up and draw 36 to 103 uA a path.
     - No fault in the circuit. The pull-down has an NMOS gated by analog_awake in series, as in the idle detector, which the plan left out. A scratch run at ff_1v32_85c with codes 63, 8 and 1 held in sleep drew 3.2 uA for two macros.
     - That scratch run, outside CI.
   * - K2
     - medium
     - When the kick ends the mirror node dips by about 74 mV, so vbp would rise 6 to 15 mV above its final level and settle from above.
     - No fault in the circuit. In scratch runs of one macro core at tt_1v20_25c, ss_1v08_m40c, ff_1v32_85c and ss_1v08_85c the mirror node dips 21 to 27 mV and vbp settles from below.
     - Those scratch runs, outside CI, and wake_up, worst of codes 63 to 1.
   * - K3
     - low
     - An amplitude write while awake whose bits pass through code 0 fires a short kick, and settling took 51 ns against 40 ns at tt_1v20_25c.
     - None. An accepted amplitude write restarts the settle count, whose default of 160 cycles covers it.
     - The reviewer's small-circuit runs, and the logic bench's cases of an amplitude write that restarts the settle count. Not run on the whole macro.

LO chain device voltages
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 30 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - V1
     - low
     - At 1.32 V the LO rode 0.38 V above vdd on the sleeping input NMOS gate (1.70 V).
     - Sleep holds bias_n a Vsg under vdd and opens the NMOS-side feedback and driver bias. Parking stops the input stage.
     - device_voltage, every corner.
