# Sequencer

The sequencer plays the envelope staircase of the modulator. It holds four waveforms, each with eleven 6-bit segment weights and one word of path enables and polarities. It also holds the shared amplitude, control and settle registers. When you trigger a waveform, its words are registered onto the weight and polarity outputs. A fill register then enables segments 0 to 10 on eleven consecutive rising edges, and a drain register disables them from segment 10 down on the next eleven, so the top level lasts one cycle. Every output comes straight from a flip-flop. The design is rtl/sequencer.sv, written for sg13g2_stdcell at a 1 GHz clock.

## Ports

| Pin | Direction | Meaning |
|---|---|---|
| clock, reset_n | in | 1 GHz clock. Reset is asserted asynchronously and released through a two-flop synchroniser |
| trigger, select[1:0] | in | Play waveform select on a rising edge |
| sleep | in | Request power-down |
| load_valid, load_address[5:0], load_data[5:0] | in | Write one word on a rising edge |
| busy | out | High from the edge after the trigger's sampling edge until the last segment is disabled |
| ready | out | A trigger is accepted only if ready is high and busy is low after its sampling edge |
| trigger_error, load_error | out | Sticky flags for a refused trigger and a refused write |
| segment_enable_i[10:0], segment_enable_q[10:0] | out | Segment enables of each path |
| weight[65:0] | out | Weight bit b of segment k is weight[6k+b], shared by both paths |
| amplitude_i[5:0], amplitude_q[5:0] | out | Reference DAC codes |
| polarity_i, polarity_q, lo_enable, power_down | out | Path polarities, LO enable and power-down |

## Register map

Word n = load_address[3:0] of waveform w = load_address[5:4]. Words 12 to 15 are shared, whatever w is.

| Word | Contents | Reset |
|---|---|---|
| 0 to 10 | Weight of segment n | 0 |
| 11 | bit 0 enable_i, bit 1 enable_q, bit 2 polarity_i, bit 3 polarity_q | 0 |
| 12 | amplitude_i | 0 |
| 13 | amplitude_q | 0 |
| 14 | bit 0 lo_enable. Writing bit 5 as 1 clears both error flags | 0 |
| 15 | Settle count N, in units of 8 cycles. A count of 0 acts as 1 | 20 (160 cycles) |

## Timing

Every input is sampled and registered on the rising edge of clock, and the logic acts on it one edge later. Drive the inputs half a period away from the rising edge. Edges are counted from the sampling edge of a request, edge 0.

A trigger sampled on edge 0 is accepted when ready is high and busy is low after edge 0, and when neither a write nor sleep high is sampled on the same edge. busy rises on edge 1 and falls on edge 25. The selected waveform's words reach the weight and polarity outputs on edge 3. Segment k of each enabled path is enabled on edge 4 + k and disabled on edge 25 - k, so the first enable rises exactly four cycles after the sampling edge. The sequencer holds the select sampled on edge 0 until busy falls, so the select input is free to change after edge 0. While the sequencer is idle, the word outputs follow the select input three edges later. Both bits of the select reach them together, so on every cycle they show the whole words of one waveform, never a mix of two. A trigger that is not accepted sets trigger_error two edges after its sampling edge.

Because ready and busy answer a request one edge after its sampling edge, ready high and busy low read between two edges still hold after the next edge, unless the edge before sampled a trigger, a write or sleep high. You can therefore trigger on the next edge whenever you read ready high and busy low and made none of these requests on the edge before. A trigger sampled on edges 1 to 24 of a pulse is refused, and edge 25 is the first that can accept one.

A write lands three edges after its sampling edge. It is refused only while a pulse plays, that is, when busy is high after its sampling edge, as for a write sampled on edges 1 to 24 of a pulse. A pulse therefore never sees its words or amplitudes change. When a trigger and a write are sampled on the same edge, the write takes priority, so the trigger is refused and the write lands unless busy is high. A refused write sets load_error two edges after its sampling edge.

A clear of the error flags lands with the control word, three edges after its sampling edge. It removes only the flags of requests sampled before its sampling edge, and keeps those of requests sampled on that edge or later, even if the flag rises on the landing edge or after it. A refused clear clears nothing and sets load_error. Note that the clear is itself a write. A trigger sampled on its edge is refused because of the write, a trigger sampled on either of the two edges after it is refused because ready is low, and the clear keeps the flag of each. Wait for ready before you trigger, or trigger on the third edge after the clear's sampling edge.

ready follows these rules:

- It is low while sleep is high. ready falls and power_down rises one edge after the edge that samples sleep high.
- It drops one edge after the sampling edge of every write, refused or not, and returns three edges after the sampling edge, when the word has landed. A trigger sampled on the edge of a write or on either of the two edges after it is therefore refused, and the third edge is the first that can accept one. This holds for writes of every word, the control and settle words included.
- After the edge that samples sleep low, or the sampling edge of an accepted amplitude write, it stays low for exactly 8N cycles counted from the next edge, where N is the settle count, and rises 8N + 1 edges after the sampling edge of the cause. Another accepted amplitude write restarts the count. A refused one leaves the count running, so a wake-up that ends while a pulse plays still ends 8N cycles after its release. A settle count written before either cause, even in the cycle just before it, applies to it, and so does one sampled on the same edge as the release of sleep, the only cause that can share an edge with a write. A settle count sampled after the cause applies only from the next cause on.

A trigger sampled with sleep high is refused, even on the edge that first samples sleep high, when ready is still high after that edge. Sleep raised while a pulse plays does not stop it. The pulse plays to its end while the macro is powered down, so raise sleep only while busy is low, and not on the edge after a trigger.

## Reset

reset_n resets every control register at once, without a clock. The input registers reset to an idle host, asleep, with no trigger, no write and select 0. The release passes through a two-flop synchroniser whose second stage is repeated as one release register per group of 11 registers (12 for three groups). The input registers are released with the other control registers, so they first sample the inputs on the third rising edge after reset_n rises, and the logic acts on those inputs one edge later. Requests on the first two edges are ignored. The store, the write data and the read pipeline have no reset. Instead, every waveform word is written with zero on the second and third edges after reset_n rises, so the clock must run during the release. The word output register, which drives weight and the polarities, is released one edge later from a third stage, and first loads on the fourth edge, from the cleared store. A reset pulse of any length, even one shorter than a clock period with no edge inside it, therefore never shows the old words. After reset, power_down is high, ready is low, every other output is low, and the settle count is 20.

## Co-simulation in ngspice

rtl/cruxpulse_cosim.sv wraps the sequencer for the d_cosim model with one input vector, in[18:0], and the output vector out[107:0]. ngspice's ivlng passes at most 32 bits a port, and a 33-bit port made ngspice hang, so out leaves as the four ports out3 (bits 107 to 96), out2, out1 and out0 (bits 31 to 0). Verilator is no way round this: ngspice's vlnggen shim takes at most 64 bits a port, and a 108-bit output failed to compile in it. ivlng fills each port from its most significant bit, so list the nodes of in from in[18] down to in[0], and the nodes of out from out[107] down to out[0]. Position p in the input list is in[18 - p], and position p in the output list is out[107 - p]. A field keeps its own most significant bit first.

| in bits | Signal | List positions |
|---|---|---|
| 18 to 13 | load_data[5:0] | 0 to 5 |
| 12 to 7 | load_address[5:0] | 6 to 11 |
| 6 | load_valid | 12 |
| 5 | sleep | 13 |
| 4 to 3 | select[1:0] | 14 to 15 |
| 2 | trigger | 16 |
| 1 | reset_n | 17 |
| 0 | clock | 18 |

| out bits | Signal | List positions |
|---|---|---|
| 107 | power_down | 0 |
| 106 | lo_enable | 1 |
| 105 | polarity_q | 2 |
| 104 | polarity_i | 3 |
| 103 to 98 | amplitude_q[5:0] | 4 to 9 |
| 97 to 92 | amplitude_i[5:0] | 10 to 15 |
| 91 to 26 | weight[65:0] | 16 to 81 |
| 25 to 15 | segment_enable_q[10:0] | 82 to 92 |
| 14 to 4 | segment_enable_i[10:0] | 93 to 103 |
| 3 | load_error | 104 |
| 2 | trigger_error | 105 |
| 1 | ready | 106 |
| 0 | busy | 107 |

Build the wrapper with `make rtl`, which writes build/rtl/cruxpulse_cosim.vvp, and run ngspice from the project root. In outline, with the node lists shortened:

```
.model sequencer d_cosim simulation="ivlng" sim_args=["build/rtl/cruxpulse_cosim.vvp"] delay=1p
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
asequencer [data5 data4 data3 data2 data1 data0 address5 ... address0 load_valid sleep
+ select1 select0 trigger reset_n clock] [power_down lo_enable ... ready busy] sequencer
```

d_cosim and the XSPICE bridges default to 1 ns delays, which is a whole clock period, so set delay on d_cosim and the bridge delays yourself. You can set the d_cosim delay to a flip-flop's clock-to-output time. All inputs enter Icarus as one vector, so an input that changes in the same time step as the clock edge is seen by that edge. tests/rtl/cosim_smoke.cir is a complete example.

## Tests

`make rtl-test` compiles and runs two Icarus testbenches and the co-simulation deck. Each prints its progress and ends with a line "N passed, M failed". The run passes only if every one ends with "N passed, 0 failed", and a missing line counts as a failure. Both testbenches include tests/rtl/sequencer_ports.svh, which declares the ports, the outputs vector and their reset value and instantiates the sequencer. Icarus finds it from the working directory, so compile them from the project root, as make does.

| Test | Checks | Result |
|---|---|---|
| tests/rtl/sequencer_tb.sv | The enable sequence edge by edge for I only, Q only and both paths, the four cycles from the trigger's sampling edge to the first enable and all four waveforms. Refusal of a trigger while busy, on the last busy edge, with sleep on its edge, asleep, settling and while a word lands. Refusal of a write while busy, with the playing words unchanged. A trigger sampled with a weight write or an amplitude write, which is refused and flagged while the write lands. ready after a release of sleep and after an amplitude write, with the default and written counts. The shared registers, the error clear and power_down. The whole words of the waveform selected three edges earlier on the outputs on every idle cycle, for every ordered pair of selects and a 200-step random walk (idle_select_whole_words). A clear that removes the flags set before it, keeps the flag of a trigger refused on its own edge, one edge or two edges after it, and lets a trigger three edges after it play (clear_then_refused_trigger). A settle count sampled with the release of sleep, which applies to that wake-up, and one sampled on the edge after a release or an amplitude write, which applies only to the next cause (settle_write_with_wake). No output may be unknown on any cycle. It prints failures | 26 passed, 0 failed |
| tests/rtl/reset_tb.sv | Every output is known and at its reset value in reset without a clock, after the release, and one picosecond after an asynchronous reset in the middle of a pulse. The store and the shared registers are cleared by reset. Every output stays at its reset value on each of the 12 cycles after a 600 ps reset pulse with no clock edge in it, and the store is cleared (short_reset_pulse). It prints reset_unknown_outputs | 15 passed, 0 failed |
| tests/rtl/cosim_smoke.cir | The wrapper in ngspice through adc_bridge and dac_bridge. It checks the fall of power_down one edge after the release of sleep, the 8-cycle settle, the 3 ns from the rise of busy to the first enable, the 10 ns fill, the 1 ns top, the 21 ns width of segment 0, the 24 ns busy, both paths together and one weight bit | 9 passed, 0 failed |

### Logic bench

benches/logic_tb.sv runs the sequencer with the real-number model of the macro (model/cruxpulse_model.sv) and holds both to the rules of this guide. A cycle reference written from those rules (benches/logic_reference.svh) predicts busy, ready, both error flags, power_down, the segment enables, the word outputs, both amplitudes and lo_enable. The bench compares every one of them with it on every cycle from the first reset on, together with the units that the model sums from the enables and weights, and no output may be unknown on any of those cycles. Directed cases add their own checks on the edges that this guide names. Each failed check is printed with its cycle, and the bench ends with a line "N passed, M failed".

Run it with `make logic`, or with `python3 -m scripts.logic_bench` from the project root. The script writes the model's parameters from tests/cases/model_parameters_typical.txt into its work folder (build/logic, or $SIGNOFF_DIR under the sign-off), compiles and runs the logic bench and tests/rtl/reset_tb.sv, and prints two figures: `failures`, from the logic bench's last line, and `reset_unknown_outputs`, from the reset test. It exits non-zero when a compile or a run fails, or when a summary line is missing, garbled or repeated. The sign-off runs it as the bench logic, whose rows logic_bench and logic_reset hold both figures at 0. Its fault, fault_logic, applies tests/faults/drain_order.patch, which shifts the drain register up instead of down.

| Test | Checks | Result |
|---|---|---|
| benches/logic_tb.sv | Writes of every word of all four waveforms and of the shared registers through several waveform fields, with ready still high on the sampling edge, low on the next two edges and high again three edges after it, and each amplitude and lo_enable landing exactly three edges after its sampling edge. All four waveforms played with I only, Q only, both paths and neither, checked edge by edge for busy, the enables, the words and the model's units and drive against the staircase of the programmed weights. Three of the weight sets are asymmetric, because a drain in the wrong order leaves symmetric weights at the same levels. Refusal of a trigger while busy, on the last busy edge, asleep, while settling, and on the edge of writes of a weight, the control word and the settle word or on either edge after them, with acceptance on the next edge that this guide allows. A pulse that plays to its end through sleep raised on the edge after its trigger, and refusal of a trigger sampled with sleep high, both on the edge that first samples sleep and with sleep high on that edge alone, with ready back 8 cycles after the edge that follows that release. Refusal of a write while busy and on the last busy edge, and of a clear while busy. A trigger sampled with a weight write or an amplitude write, which is refused and flagged two edges later while the write lands, and one sampled with a clear, which lands and keeps that trigger's flag. A clear with a trigger on its edge, one, two or three edges after it, or none. Settle counts of 0, written before, with, just before and just after a release or an amplitude write, and a restarted count. A pulse with sleep high for two cycles and released while busy, settle count 1 and an amplitude write refused four, five, or four and five edges after the release, with ready low for exactly 8 cycles from the edge after the release (g5_refused_amplitude_write). Triggers and writes on the first three edges after the release of reset. A reset in the middle of a pulse. Three random host runs of 2000 cycles (seeds 1 to 3) with triggers, writes of every word, sleep and resets, each of which must see pulses, refused triggers and writes, clears, wake-ups and amplitude writes | 13330 passed, 0 failed |

The result comes from `python3 -m scripts.logic_bench` on this RTL, which took about 21 s of CPU time, 20 s of it in the logic bench.

## Timing run

flow/run.sh takes the sequencer through the kit's stock OpenROAD flow (ORFS, found at $FLOW_HOME) on ihp-sg13g2 with sg13g2_stdcell, from synthesis to the routed and filled layout, and then times the routed layout with its extracted parasitics at both corners. flow/config.mk holds the flow's settings and flow/sequencer.sdc the constraints, each with its reason. Run it with `make flow`, which works in build/flow/run. The sign-off runs it as the bench flow, whose rows flow_setup, flow_hold and flow_routing hold the worst setup and hold slack over both corners at 0 or more and the router's violations at 0. The flow's own LVS (make lvs) fails as installed, so the script does not run it.

| Setting | Value |
|---|---|
| Clock | 1 ns, with 0.05 ns of uncertainty for setup and for hold |
| Corners | The slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in every step (CORNERS = slow fast) |
| Derate | 0.95 early and 1.05 late, on cells and nets |
| Inputs | Driven by sg13g2_buf_4. Each changes 0.6 to 0.8 ns after the rising edge at the clock pin, as a host register on the falling edge drives it |
| Outputs | 10 fF each. Each settles within 0.7 ns of the clock at the register nearest the mean clock arrival, which the sign-off's port helper names at each corner |
| reset_n | A false path, because it is asserted asynchronously and released through the synchroniser |
| Floorplan | 45% core utilisation, placement density 0.6, routing tracks on the cells' grid |
| Clock tree | Clusters of eight sinks on sg13g2_buf_8, 250 um between buffers, balanced levels |
| Repair | After the tree, against the constraints read again once the tree exists. The platform's footprint matching is lifted, and the delay cells dlygate4sd2 and dlygate4sd3 are not used |

The figures below come from one run of flow/run.sh on this RTL and these settings, the last attempt in the design notes, and the flow bench of the CI run of commit abe7151 gave the same slacks and routing.

| Figure | Result |
|---|---|
| Worst setup slack over both corners | -0.063 ns, at the slow corner, behind one AND-OR gate and its wire |
| Worst hold slack over both corners | +0.065 ns |
| Routing violations | 0 |
| Flip-flops | 1417, of 4211 cells |
| Cell area | 101,539 um2, 60% of the core |
| Run time | about 11 minutes on two threads |

Setup is not met. Every register-to-register stage holds one AND-OR gate, one multiplexer or one AND gate behind a register with at most about five loads, and the select, busy, ready, hold, restart, write request and reset release registers are repeated in copies for that. Each copy is a separate kept register, because synthesis would otherwise merge the copies back into one net. At the slow corner about 0.6 ns of each cycle goes before the gate: the register's clock-to-output, the next register's setup, the uncertainty and the derate on the clock tree's 0.8 ns of insertion. The worst paths left after routing lie between -0.06 and -0.14 ns from one attempt to the next and move between stages with the placement. The design notes record every attempt.
