# Sequencer

The sequencer plays the envelope staircase of the modulator. It holds four waveforms, each with eleven 6-bit segment weights and one word of path enables and polarities. It also holds the shared amplitude, control and settle registers. When you trigger a waveform, its words are registered onto the weight and polarity outputs. A fill register then enables segments 0 to 10 on eleven consecutive rising edges, and a drain register disables them from segment 10 down on the next eleven, so the top level lasts one cycle. Every output comes straight from a flip-flop. The design is rtl/sequencer.sv, written for sg13g2_stdcell at a 1 GHz clock.

## Ports

| Pin | Direction | Meaning |
|---|---|---|
| clock, reset_n | in | 1 GHz clock. Reset is asserted asynchronously and released through a two-flop synchroniser |
| trigger, select[1:0] | in | Play waveform select on a rising edge |
| sleep | in | Request power-down |
| load_valid, load_address[5:0], load_data[5:0] | in | Write one word on a rising edge |
| busy | out | High from the accepting edge until the last segment is disabled |
| ready | out | A trigger is accepted only while ready is high and busy is low |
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

Every input is sampled on the rising edge of clock. Drive the inputs half a period away from it.

A trigger is accepted on the sampling edge, called edge 0, when ready is high and busy is low. busy rises on edge 0 and falls on edge 24. The selected waveform's words reach the weight and polarity outputs on edge 2. Segment k of each enabled path is enabled on edge 3 + k and disabled on edge 24 - k, so the first enable rises exactly three cycles after the accepting edge. The select is held from edge 0 until busy falls. While the sequencer is idle, the word outputs follow the select input two edges later. Both bits of the select reach them together, so on every cycle they show the whole words of one waveform, never a mix of two. A trigger that is not accepted sets trigger_error on its sampling edge.

A write lands two edges after its sampling edge. It is refused while busy is high, and also when a trigger is accepted on the same edge, so a pulse never sees its words or amplitudes change. A refused write sets load_error one edge after its sampling edge.

A clear of the error flags lands with the control word, two edges after its sampling edge, and removes only the flags of requests sampled before that edge. A trigger or write sampled on the clear's edge or later that is refused sets its flag as usual, even on the landing edge. A refused clear clears nothing and sets load_error. Note that the clear is itself a write. ready is low on the two edges that follow it, and a trigger sampled on either of them is refused and sets trigger_error again after the clear. Wait for ready before you trigger, or trigger on the third edge after the clear's sampling edge.

ready follows these rules:

- It is low while sleep is high. power_down rises on the edge that samples sleep high, and ready falls on the same edge.
- It drops on the sampling edge of every write, refused or not, and returns two edges later, when the word has landed. A trigger sampled on either of the two edges after a write's sampling edge is therefore refused, and the third edge is the first that can accept one. This holds for writes of every word, the control and settle words included.
- After the edge that samples sleep low, or the sampling edge of an accepted amplitude write, it stays low for exactly 8N cycles, where N is the settle count. Another amplitude write restarts the count. A settle count written before either cause, even in the cycle just before it, applies to it, and so does one sampled on the same edge as the release of sleep, the only cause that can share an edge with a write. A settle count sampled after the cause applies only from the next cause on.

Note that a trigger on the edge that first samples sleep high is still accepted, because ready was high in that cycle.

## Reset

reset_n resets every control register at once, without a clock. Its release passes through a two-flop synchroniser whose second stage is repeated as one release register per group of at most 11 registers, so the logic first acts on the third rising edge after reset_n rises. The store, the write data and the read pipeline have no reset. Instead, every waveform word is written with zero on the second and third edges after reset_n rises, so the clock must run during the release. The word output register, which drives weight and the polarities, is released one edge later from a third stage, and first loads on the fourth edge, from the cleared store. A reset pulse of any length, even one shorter than a clock period with no edge inside it, therefore never shows the old words. After reset, power_down is high, ready is low, every other output is low, and the settle count is 20.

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
| tests/rtl/sequencer_tb.sv | The enable sequence edge by edge for I only, Q only and both paths, the three-cycle latency and all four waveforms. Refusal of a trigger while busy, on the last busy edge, asleep, settling and while a word lands. Refusal of a write while busy, with the playing words unchanged, and a trigger and a write on the same edge. ready after a release of sleep and after an amplitude write, with the default and written counts. The shared registers, the error clear and power_down. The whole words of the waveform selected two edges earlier on the outputs on every idle cycle, for every ordered pair of selects and a 200-step random walk (idle_select_whole_words). A clear that removes the flags set before it, keeps the flag of a trigger refused on its own edge, one edge or two edges after it, and lets a trigger three edges after it play (clear_then_refused_trigger). A settle count sampled with the release of sleep, which applies to that wake-up, and one sampled on the edge after a release or an amplitude write, which applies only to the next cause (settle_write_with_wake). No output may be unknown on any cycle. It prints failures | 26 passed, 0 failed |
| tests/rtl/reset_tb.sv | Every output is known and at its reset value in reset without a clock, after the release, and one picosecond after an asynchronous reset in the middle of a pulse. The store and the shared registers are cleared by reset. Every output stays at its reset value on each of the 12 cycles after a 600 ps reset pulse with no clock edge in it, and the store is cleared (short_reset_pulse). It prints reset_unknown_outputs | 15 passed, 0 failed |
| tests/rtl/cosim_smoke.cir | The wrapper in ngspice through adc_bridge and dac_bridge. It checks the wake-up edge, the 8-cycle settle, the 3-cycle latency, the 10 ns fill, the 1 ns top, the 21 ns width of segment 0, the 24 ns busy, both paths together and one weight bit | 9 passed, 0 failed |

## Timing run

scripts/time_sequencer.sh synthesises the sequencer with Yosys onto the kit's slow standard-cell Liberty (1.08 V, 125 °C) and times it in OpenSTA at a 1 ns clock with a 5% derate (0.95 early, 1.05 late), 0.05 ns clock uncertainty, 0.2 ns input delays and 5 fF output loads. It is a pre-layout run with ideal clocks, ideal input drivers and no wire load, ahead of the stock flow. The figures below come from `scripts/time_sequencer.sh`, run from the project root on this RTL. It writes its full reports to build/timing.

| Figure | Result |
|---|---|
| Worst setup slack | +0.011 ns, from load_address[3] to the amplitude_cause register |
| Worst recovery slack | +0.092 ns, from a reset release register to its group |
| Worst hold slack | +0.197 ns |
| Cells | 1816, of which 910 flip-flops, 57,536 um2 |

The margin is small. To keep every cycle to one multiplexer level or a few light gates, the design registers the select, the write refusal, busy, ready, the restart and the reset release in copies, so that no net in the netlist drives more than 11 loads apart from reset_n (46), the first synchroniser stage (23), the clock and the tie cell of the registers without reset. Each copy is a separate kept register, because synthesis would otherwise merge the copies back into one net.
