// Logic bench of the sequencer and the model
`timescale 1ps/1ps

module logic_tb;

    localparam int PERIOD = 1000;
    localparam int PULSE_EDGES = 28;
    localparam int WAIT_LIMIT = 1200;
    localparam real FULL_UNITS = 693.0;

    // Shared words
    localparam logic [5:0] AMPLITUDE_I = 6'd12;
    localparam logic [5:0] AMPLITUDE_Q = 6'd13;
    localparam logic [5:0] CONTROL = 6'd14;
    localparam logic [5:0] SETTLE = 6'd15;
    localparam logic [5:0] CLEAR = 6'b100000;

    // Weights, segment 10 first
    // Only the symmetric raised cosine gives the same levels when the
    // segments are disabled in the wrong order.
    localparam logic [65:0] RAISED_COSINE = {6'd9, 6'd26, 6'd41, 6'd53, 6'd60, 6'd63,
                                             6'd60, 6'd53, 6'd41, 6'd26, 6'd9};
    localparam logic [65:0] RAMP = {6'd48, 6'd40, 6'd36, 6'd34, 6'd33, 6'd32,
                                    6'd16, 6'd8, 6'd4, 6'd2, 6'd1};
    localparam logic [65:0] DESCENDING = {6'd3, 6'd7, 6'd12, 6'd19, 6'd24, 6'd31,
                                          6'd38, 6'd45, 6'd50, 6'd57, 6'd62};
    localparam logic [65:0] SKEWED = {6'd5, 6'd11, 6'd2, 6'd29, 6'd17, 6'd63,
                                      6'd40, 6'd1, 6'd58, 6'd23, 6'd44};

    // Share the ports and instance
    // Icarus finds the includes through the -I folders given by
    // scripts/logic_bench.py, which also writes model_parameters.svh.
`include "sequencer_ports.svh"
`include "model_parameters.svh"
`include "logic_reference.svh"

    // Drive the model with the sequencer, LO static
    real vdd = VDD;
    real vss = 0.0;
    real lo_ip = 0.0;
    real lo_in = 0.0;
    real lo_qp = 0.0;
    real lo_qn = 0.0;
    real rf_out;

    cruxpulse_model model (
        .vdd(vdd), .vss(vss), .lo_ip(lo_ip), .lo_in(lo_in), .lo_qp(lo_qp), .lo_qn(lo_qn),
        .rf_out(rf_out), .power_down(power_down), .lo_enable(lo_enable),
        .polarity_i(polarity_i), .polarity_q(polarity_q),
        .amplitude_i(amplitude_i), .amplitude_q(amplitude_q),
        .segment_enable_i(segment_enable_i), .segment_enable_q(segment_enable_q), .weight(weight)
    );

    always #(PERIOD / 2) clock = ~clock;

    // Count rising edges and advance the reference on each
    int cycle = 0;

    always @(posedge clock) begin
        cycle++;
        reference_edge(cycle);
    end

    // Keep the score
    int    passed = 0;
    int    failed = 0;
    string current = "setup";
    bit    tracking = 1'b0;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL %s, cycle %0d: %s", current, cycle, message);
        end
    endtask

    task automatic begin_test(input string name);
        current = name;
        $display("test %s (cycle %0d, %0d failed so far)", name, cycle, failed);
    endtask

    // Compare every output and the model's current with the reference
    // The XOR reduction is unknown if any output bit is.
    task automatic compare;
        string differences;
        int    units_i;
        int    units_q;

        differences = "";
        units_i = staircase_units(pulse_word, expected_enable_i);
        units_q = staircase_units(pulse_word, expected_enable_q);
        if ((^outputs) === 1'bx) differences = {differences, " an output is unknown;"};
        if (busy !== expected_busy)
            differences = {differences, $sformatf(" busy %b, expected %b;", busy, expected_busy)};
        if (ready !== expected_ready)
            differences = {differences, $sformatf(" ready %b, expected %b;", ready, expected_ready)};
        if (trigger_error !== expected_trigger_error)
            differences = {differences, $sformatf(" trigger_error %b, expected %b;",
                                                  trigger_error, expected_trigger_error)};
        if (load_error !== expected_load_error)
            differences = {differences, $sformatf(" load_error %b, expected %b;",
                                                  load_error, expected_load_error)};
        if (power_down !== expected_power_down)
            differences = {differences, $sformatf(" power_down %b, expected %b;",
                                                  power_down, expected_power_down)};
        if (segment_enable_i !== expected_enable_i)
            differences = {differences, $sformatf(" segment_enable_i %b, expected %b;",
                                                  segment_enable_i, expected_enable_i)};
        if (segment_enable_q !== expected_enable_q)
            differences = {differences, $sformatf(" segment_enable_q %b, expected %b;",
                                                  segment_enable_q, expected_enable_q)};
        if ({polarity_q, polarity_i, weight} !== {expected_word[69:68], expected_word[65:0]})
            differences = {differences, $sformatf(" polarity %b%b weight %h, expected %b weight %h;",
                                                  polarity_q, polarity_i, weight,
                                                  expected_word[69:68], expected_word[65:0])};
        if (amplitude_i !== expected_amplitude_i || amplitude_q !== expected_amplitude_q)
            differences = {differences, $sformatf(" amplitudes %0d %0d, expected %0d %0d;",
                                                  amplitude_i, amplitude_q,
                                                  expected_amplitude_i, expected_amplitude_q)};
        if (lo_enable !== expected_lo_enable)
            differences = {differences, $sformatf(" lo_enable %b, expected %b;",
                                                  lo_enable, expected_lo_enable)};
        if (model.units_i != units_i || model.units_q != units_q)
            differences = {differences, $sformatf(" model units %0d %0d, expected %0d %0d;",
                                                  model.units_i, model.units_q, units_i, units_q)};
        check(differences == "", {"against the guide's rules:", differences});
    endtask

    // Step to the next falling edge
    // Inputs change and outputs are read half a period away from the
    // sampling edge, and cycle is then the number of the edge just sampled.
    task automatic step(input int count = 1);
        repeat (count) begin
            @(negedge clock);
            if (tracking) compare();
        end
    endtask

    task automatic idle_inputs;
        trigger = 1'b0;
        load_valid = 1'b0;
        load_address = 6'd0;
        load_data = 6'd0;
    endtask

    // Assert reset for two edges and step past the two edges after release
    // The input registers first sample on the third edge after reset_n rises.
    task automatic reset_sequencer(input bit asleep);
        idle_inputs();
        sleep = asleep;
        reset_n = 1'b0;
        tracking = 1'b1;
        step(2);
        check(outputs === RESET_VALUE, $sformatf("outputs %h in reset", outputs));
        reset_n = 1'b1;
        for (int k = 1; k <= 2; k++) begin
            step();
            check(outputs === RESET_VALUE, $sformatf("outputs %h on edge %0d after the release",
                                                     outputs, k));
        end
    endtask

    // Write one word on the next edge
    int written;

    task automatic write_word(input logic [5:0] address, input logic [5:0] data);
        load_valid = 1'b1;
        load_address = address;
        load_data = data;
        step();
        written = cycle;
        load_valid = 1'b0;
        load_address = 6'd0;
        load_data = 6'd0;
    endtask

    // Step until ready rises
    // Take at least one step, because ready only falls one edge after the
    // sampling edge of a write.
    int ready_edge;

    task automatic wait_ready;
        step();
        for (int count = 1; !ready && count < WAIT_LIMIT; count++) step();
        ready_edge = ready ? cycle : -1;
        check(ready, "ready never rose");
    endtask

    // Release sleep on the next edge
    int released;

    task automatic wake;
        sleep = 1'b0;
        step();
        released = cycle;
    endtask

    // Reset, write the settle count while asleep, wake and wait for ready
    task automatic start_awake(input logic [5:0] count);
        reset_sequencer(1'b1);
        write_word(SETTLE, count);
        wake();
        wait_ready();
    endtask

    // Write every word of one waveform and wait until they land
    task automatic load_waveform(input logic [1:0] waveform, input logic [65:0] weights,
                                 input logic [3:0] path);
        for (int k = 0; k < 11; k++) write_word({waveform, 4'(k)}, weights[6*k +: 6]);
        write_word({waveform, 4'd11}, {2'b00, path});
        wait_ready();
    endtask

    // Clear both flags and wait for ready
    task automatic clear_flags;
        write_word(CONTROL, CLEAR | 6'(lo_enable));
        wait_ready();
    endtask

    // Segment k is enabled on edge 4 + k and disabled on edge 25 - k
    function automatic logic [10:0] guide_enables(input int j);
        logic [10:0] enables;

        for (int k = 0; k < 11; k++) enables[k] = j >= 4 + k && j < 25 - k;
        return enables;
    endfunction

    function automatic int guide_units(input logic [65:0] weights, input logic [10:0] enables);
        int units = 0;

        for (int k = 0; k < 11; k++)
            if (enables[k]) units += weights[6*k +: 6];
        return units;
    endfunction

    // Check the model's current against its units
    function automatic bit drive_matches(input real drive, input real reference, input real full_scale,
                                         input int units);
        real expected;

        expected = reference * full_scale * units / FULL_UNITS;
        return drive - expected <= 1e-9 * expected + 1e-15 && expected - drive <= 1e-9 * expected + 1e-15;
    endfunction

    // Play one pulse and check it edge by edge
    // The trigger is sampled on edge 0, and ready must still be high after
    // that edge. A second trigger, a write held for write_edges edges and a
    // sleep request held for sleep_edges edges can be placed on chosen edges,
    // and the select input is inverted after edge 0 to show that it is held.
    // The status outputs of every edge are kept in the *_at arrays for the
    // test to read.
    bit busy_at [PULSE_EDGES];
    bit ready_at [PULSE_EDGES];
    bit trigger_error_at [PULSE_EDGES];
    bit load_error_at [PULSE_EDGES];
    bit power_down_at [PULSE_EDGES];
    int started;

    task automatic play(input logic [1:0] waveform, input logic [65:0] weights, input logic [3:0] path,
                        input int trigger_edge, input int write_edge, input int write_edges,
                        input logic [5:0] write_address, input logic [5:0] write_data,
                        input int sleep_edge, input int sleep_edges);
        logic [10:0] enables;
        int          units;

        trigger = 1'b1;
        select = waveform;
        for (int j = 0; j < PULSE_EDGES; j++) begin
            load_valid = j >= write_edge && j < write_edge + write_edges;
            load_address = write_address;
            load_data = write_data;
            if (sleep_edge >= 0) sleep = j >= sleep_edge && j < sleep_edge + sleep_edges;
            step();
            if (j == 0) begin
                started = cycle;
                check(ready, "ready low on the trigger's sampling edge");
            end
            trigger = trigger_edge == j + 1;
            select = ~waveform;

            busy_at[j] = busy;
            ready_at[j] = ready;
            trigger_error_at[j] = trigger_error;
            load_error_at[j] = load_error;
            power_down_at[j] = power_down;

            enables = guide_enables(j);
            units = guide_units(weights, enables);
            check(busy === (j >= 1 && j < 25), $sformatf("busy %b on edge %0d", busy, j));
            check(segment_enable_i === (path[0] ? enables : 11'd0),
                  $sformatf("segment_enable_i %b on edge %0d", segment_enable_i, j));
            check(segment_enable_q === (path[1] ? enables : 11'd0),
                  $sformatf("segment_enable_q %b on edge %0d", segment_enable_q, j));
            if (j >= 3 && j <= 25)
                check(weight === weights && polarity_i === path[2] && polarity_q === path[3],
                      $sformatf("weight %h, polarity %b%b on edge %0d", weight, polarity_q, polarity_i, j));
            check(model.units_i == (path[0] ? units : 0) && model.units_q == (path[1] ? units : 0),
                  $sformatf("model units %0d %0d on edge %0d, the staircase gives %0d",
                            model.units_i, model.units_q, j, units));
            check(drive_matches(model.drive_i, model.reference_i, FULL_SCALE_I, path[0] ? units : 0)
                  && drive_matches(model.drive_q, model.reference_q, FULL_SCALE_Q, path[1] ? units : 0),
                  $sformatf("model drive %g %g on edge %0d", model.drive_i, model.drive_q, j));
        end
        idle_inputs();
        select = 2'd0;
        if (sleep_edge >= 0) sleep = 1'b0;
    endtask

    // Play one pulse with nothing else on its edges
    task automatic play_plain(input logic [1:0] waveform, input logic [65:0] weights,
                              input logic [3:0] path);
        play(waveform, weights, path, -1, -1, 0, 6'd0, 6'd0, -1, 0);
    endtask

    // First edge of a pulse, from edge `from` on, with ready high
    function automatic int first_ready(input int from);
        for (int j = from; j < PULSE_EDGES; j++)
            if (ready_at[j]) return j;
        return -1;
    endfunction

    // Play random host sequences against the reference
    // The seed is a module variable, because this Icarus corrupts memory when
    // $urandom updates a variable of an automatic task.
    int unsigned seed;

    task automatic random_run(input int unsigned seed_value, input int cycles);
        int asleep_for;
        int word;

        seed = seed_value;
        asleep_for = 0;
        seen_accepted = 0;
        seen_refused_trigger = 0;
        seen_refused_write = 0;
        seen_clear = 0;
        seen_wake = 0;
        seen_amplitude = 0;
        reset_sequencer(1'b1);
        for (int count = 0; count < cycles; count++) begin
            // Reset now and then, asleep or awake
            if ($urandom(seed) % 700 == 0) begin
                reset_sequencer($urandom(seed) % 2);
                continue;
            end

            // Sleep for a few cycles now and then
            if (asleep_for > 0) asleep_for--;
            else if ($urandom(seed) % 150 == 0) asleep_for = 1 + $urandom(seed) % 6;
            sleep = asleep_for > 0;

            // Trigger, select and write at random, the shared words more often
            trigger = $urandom(seed) % 100 < 15;
            if ($urandom(seed) % 100 < 30) select = 2'($urandom(seed));
            load_valid = $urandom(seed) % 100 < 12;
            word = $urandom(seed) % 10 < 4 ? 12 + $urandom(seed) % 4 : $urandom(seed) % 12;
            load_address = {2'($urandom(seed)), 4'(word)};
            load_data = 6'($urandom(seed));

            // Keep most settle counts short
            if (word == 15 && $urandom(seed) % 10 != 0) load_data = 6'($urandom(seed) % 4);
            step();
        end
        idle_inputs();
        sleep = 1'b1;
        step();

        // Report what the run covered
        $display("  %0d pulses, %0d refused triggers, %0d refused writes, %0d clears, %0d wake-ups, %0d amplitude writes",
                 seen_accepted, seen_refused_trigger, seen_refused_write, seen_clear, seen_wake, seen_amplitude);
        check(seen_accepted > 0 && seen_refused_trigger > 0 && seen_refused_write > 0 && seen_clear > 0
              && seen_wake > 0 && seen_amplitude > 0, "the run missed a kind of event");
    endtask

    logic [65:0] changed;
    int          sampled;
    int          first;
    string       timing;

    initial begin
        $display("sequencer and model logic bench, model corner %s", CORNER);

        // Reset with the clock running and wake with the default count
        begin_test("reset_and_default_wake");
        @(negedge clock);
        reset_sequencer(1'b1);
        step();
        check(outputs === RESET_VALUE, $sformatf("outputs %h on the third edge, asleep", outputs));
        step(20);
        check(power_down && !ready, "awake before sleep fell");
        wake();
        check(power_down && !ready, "power_down low or ready high on the release edge");
        step();
        check(!power_down && !ready, "power_down high or ready high one edge after the release");
        wait_ready();
        check(ready_edge - released - 1 == 160,
              $sformatf("ready low for %0d cycles after the release, expected 160", ready_edge - released - 1));

        // Write every word and check ready around each
        begin_test("write_every_word");
        start_awake(6'd1);
        for (int w = 0; w < 4; w++)
            for (int n = 0; n < 12; n++) begin
                write_word({2'(w), 4'(n)}, n < 11 ? 6'(7 * w + 5 * n + 1) : 6'(w * 5 + n));
                check(ready, $sformatf("ready low on the sampling edge of word %0d.%0d", w, n));
                step();
                check(!ready, $sformatf("ready high one edge after word %0d.%0d", w, n));
                step();
                check(!ready, $sformatf("ready high two edges after word %0d.%0d", w, n));
                step();
                check(ready, $sformatf("ready low three edges after word %0d.%0d", w, n));
            end
        for (int w = 0; w < 4; w++) begin
            select = 2'(w);
            step(4);
            for (int n = 0; n < 11; n++)
                check(weight[6*n +: 6] === 6'(7 * w + 5 * n + 1),
                      $sformatf("weight %0d of waveform %0d is %0d", n, w, weight[6*n +: 6]));
            check(polarity_i === (((w * 5 + 11) >> 2) & 1) && polarity_q === (((w * 5 + 11) >> 3) & 1),
                  $sformatf("polarities %b%b of waveform %0d", polarity_q, polarity_i, w));
        end
        select = 2'd0;

        write_word(6'h3C, 6'd45);
        check(amplitude_i == 6'd0, "amplitude_i changed on its sampling edge");
        step();
        check(amplitude_i == 6'd0, "amplitude_i changed one edge after its sampling edge");
        step();
        check(amplitude_i == 6'd0, "amplitude_i changed two edges after its sampling edge");
        step();
        check(amplitude_i == 6'd45, $sformatf("amplitude_i %0d three edges after the write", amplitude_i));
        sampled = written;
        wait_ready();
        check(ready_edge - sampled - 1 == 8,
              $sformatf("ready low for %0d cycles after an amplitude write with N = 1", ready_edge - sampled - 1));

        write_word(6'h1D, 6'd27);
        step(3);
        check(amplitude_q == 6'd27 && amplitude_i == 6'd45, "amplitude_q not written alone");
        wait_ready();

        write_word(6'h2E, 6'd1);
        step();
        check(!lo_enable, "lo_enable rose one edge after its write");
        step();
        check(!lo_enable, "lo_enable rose two edges after its write");
        step();
        check(lo_enable && ready, "lo_enable low or ready low three edges after the control write");

        write_word(6'h0F, 6'd2);
        step(3);
        check(ready, "ready low three edges after the settle write");
        write_word(AMPLITUDE_I, 6'd63);
        sampled = written;
        wait_ready();
        check(ready_edge - sampled - 1 == 16,
              $sformatf("ready low for %0d cycles after an amplitude write with N = 2", ready_edge - sampled - 1));

        write_word(CONTROL, 6'd0);
        step(3);
        check(!lo_enable, "lo_enable not cleared");

        // Trigger all four waveforms, with asymmetric weights
        begin_test("trigger_all_waveforms");
        start_awake(6'd1);
        write_word(AMPLITUDE_I, 6'd63);
        write_word(AMPLITUDE_Q, 6'd40);
        write_word(CONTROL, 6'd1);
        wait_ready();
        load_waveform(2'd0, RAMP, 4'b0001);
        load_waveform(2'd1, DESCENDING, 4'b0110);
        load_waveform(2'd2, SKEWED, 4'b1011);
        load_waveform(2'd3, RAISED_COSINE, 4'b1100);
        step(30);
        check(model.reference_i > 0.0 && model.reference_q > 0.0, "the model's references are off");
        play_plain(2'd2, SKEWED, 4'b1011);
        play_plain(2'd0, RAMP, 4'b0001);
        play_plain(2'd3, RAISED_COSINE, 4'b1100);
        play_plain(2'd1, DESCENDING, 4'b0110);
        play_plain(2'd2, SKEWED, 4'b1011);
        check(!trigger_error && !load_error, "an error flag is set");

        // Follow the select on idle cycles, whole words only
        begin_test("idle_select_follows");
        for (int w = 0; w < 16; w++) begin
            select = 2'(w % 4 ^ w / 4);
            step();
        end
        select = 2'd0;
        step(3);

        // Refuse a trigger while busy
        begin_test("refuse_trigger_busy");
        start_awake(6'd1);
        load_waveform(2'd1, RAMP, 4'b0011);
        play(2'd1, RAMP, 4'b0011, 5, -1, 0, 6'd0, 6'd0, -1, 0);
        check(!trigger_error_at[6] && trigger_error_at[7],
              "trigger_error did not rise two edges after the refused trigger");
        check(!load_error_at[27], "load_error set");

        // Refuse a trigger on the last busy edge and accept it on the next
        begin_test("refuse_trigger_last_busy_edge");
        start_awake(6'd1);
        load_waveform(2'd1, SKEWED, 4'b0001);
        play(2'd1, SKEWED, 4'b0001, 24, -1, 0, 6'd0, 6'd0, -1, 0);
        check(!trigger_error_at[25] && trigger_error_at[26], "the trigger on edge 24 was not refused");
        check(!busy_at[25] && !busy_at[26], "the trigger on edge 24 started a pulse");
        clear_flags();
        trigger = 1'b1;
        select = 2'd1;
        for (int j = 0; j < 27; j++) begin
            step();
            if (j == 0) started = cycle;
            trigger = j == 23 || j == 24;
        end
        check(busy && trigger_error, "a trigger on edges 24 and 25 did not give a refusal then a pulse");
        for (int j = 27; j < 40; j++) step();
        check(segment_enable_i === 11'h7ff, "the pulse from edge 25 did not fill");
        clear_flags();

        // Play through sleep raised after the trigger, refuse triggers with or during sleep
        // Sleep is raised on edge 1 and held to the end of the pulse, and a
        // trigger is then sampled while asleep, with sleep held high from its
        // edge on, and with sleep high on its edge alone.
        begin_test("refuse_trigger_asleep");
        start_awake(6'd1);
        load_waveform(2'd0, DESCENDING, 4'b0001);
        play(2'd0, DESCENDING, 4'b0001, -1, -1, 0, 6'd0, 6'd0, 1, PULSE_EDGES);
        sleep = 1'b1;
        check(!power_down_at[1] && power_down_at[2] && power_down_at[24] && !ready_at[2],
              "sleep on edge 1 did not power down during the pulse");
        check(!trigger_error, "a trigger on the edge before sleep was refused");
        step(2);
        trigger = 1'b1;
        step();
        trigger = 1'b0;
        step();
        check(!busy && !trigger_error, "a trigger while asleep played or was flagged one edge after it");
        step();
        check(!busy && trigger_error, "a trigger while asleep was not flagged two edges after it");
        step(4);
        check(!busy && segment_enable_i == 11'd0, "a pulse played while asleep");
        sleep = 1'b0;
        step();
        clear_flags();

        sleep = 1'b1;
        trigger = 1'b1;
        step();
        trigger = 1'b0;
        check(ready && !busy && !power_down, "ready low, busy high or asleep on the edge that first samples sleep");
        step();
        check(!busy && power_down && !trigger_error,
              "a trigger with sleep on its edge played or was flagged one edge after it");
        step();
        check(!busy && trigger_error, "a trigger with sleep on its edge was not flagged two edges after it");
        step(4);
        check(!busy && segment_enable_i == 11'd0, "a pulse played after a trigger with sleep on its edge");
        sleep = 1'b0;
        step();
        clear_flags();

        sleep = 1'b1;
        trigger = 1'b1;
        step();
        sampled = cycle;
        sleep = 1'b0;
        trigger = 1'b0;
        check(ready && !busy, "ready low or busy high on the edge of a one-edge sleep");
        step();
        check(!busy && power_down && !ready && !trigger_error,
              "a trigger with a one-edge sleep played, or sleep was not sampled");
        step();
        check(!busy && !power_down && trigger_error,
              "a trigger with a one-edge sleep was not flagged two edges after it");
        wait_ready();
        check(ready_edge - sampled - 2 == 8,
              $sformatf("ready low for %0d cycles after the release of a one-edge sleep, expected 8",
                        ready_edge - sampled - 2));
        check(!busy && segment_enable_i == 11'd0, "a pulse played after a trigger with a one-edge sleep");
        clear_flags();

        // Refuse triggers while settling and accept the first after it
        // busy answers a trigger one edge after its sampling edge, and
        // trigger_error two edges after it.
        begin_test("refuse_trigger_settling");
        start_awake(6'd2);
        load_waveform(2'd0, RAMP, 4'b0001);
        write_word(AMPLITUDE_Q, 6'd12);
        sampled = written;
        step(2);
        trigger = 1'b1;
        first = -1;
        for (int k = 3; k < 21 && first < 0; k++) begin
            step();
            if (k >= 5)
                check(busy || trigger_error,
                      $sformatf("a trigger %0d edges after the write neither played nor flagged", k - 2));
            if (busy) first = cycle - 1 - sampled;
        end
        trigger = 1'b0;
        check(first == 17, $sformatf("the first trigger accepted came %0d edges after the write, expected 17", first));
        step(30);
        clear_flags();

        // Refuse triggers on the edge of a write and either edge after it, for every kind of word
        begin_test("refuse_trigger_after_write");
        start_awake(6'd1);
        for (int kind = 0; kind < 3; kind++)
            for (int offset = 0; offset <= 3; offset++) begin
                trigger = offset == 0;
                select = 2'd0;
                case (kind)
                    0:       write_word(6'h05, 6'(offset + 30));
                    1:       write_word(6'h1E, 6'd1);
                    default: write_word(6'h3F, 6'd1);
                endcase
                if (offset > 0) begin
                    if (offset > 1) step(offset - 1);
                    trigger = 1'b1;
                    step();
                end
                trigger = 1'b0;
                step();
                check(busy == (offset == 3) && !trigger_error,
                      $sformatf("word kind %0d: busy %b, trigger_error %b one edge after a trigger %0d edges after the write",
                                kind, busy, trigger_error, offset));
                step();
                if (offset < 3) begin
                    check(!busy && trigger_error,
                          $sformatf("word kind %0d: trigger %0d edges after the write not refused", kind, offset));
                    clear_flags();
                end else begin
                    check(busy && !trigger_error,
                          $sformatf("word kind %0d: trigger three edges after the write refused", kind));
                    step(24);
                    wait_ready();
                end
            end

        // Refuse writes while busy and on the last busy edge, and accept one after
        begin_test("refuse_write_busy");
        start_awake(6'd1);
        load_waveform(2'd2, RAISED_COSINE, 4'b0011);
        play(2'd2, RAISED_COSINE, 4'b0011, -1, 6, 1, 6'h25, 6'd1, -1, 0);
        check(!load_error_at[7] && load_error_at[8], "load_error did not rise two edges after the refused write");
        check(!trigger_error_at[27], "trigger_error set");
        play_plain(2'd2, RAISED_COSINE, 4'b0011);
        clear_flags();
        play(2'd2, RAISED_COSINE, 4'b0011, -1, 24, 2, 6'h25, 6'd2, -1, 0);
        check(!load_error_at[25] && load_error_at[26], "the write on edge 24 was not refused");
        changed = RAISED_COSINE;
        changed[30 +: 6] = 6'd2;
        wait_ready();
        clear_flags();
        play_plain(2'd2, changed, 4'b0011);

        // Refuse an amplitude write while busy without restarting the count
        begin_test("refuse_amplitude_busy");
        play(2'd2, changed, 4'b0011, -1, 10, 1, AMPLITUDE_Q, 6'd33, -1, 0);
        check(!load_error_at[11] && load_error_at[12] && amplitude_q == 6'd0, "the amplitude write was not refused");
        check(first_ready(13) == 13, $sformatf("ready returned on edge %0d, expected 13", first_ready(13)));
        clear_flags();

        // Refuse a trigger sampled with a write, and land the write
        begin_test("trigger_with_write");
        start_awake(6'd1);
        load_waveform(2'd3, DESCENDING, 4'b0101);
        trigger = 1'b1;
        select = 2'd3;
        write_word(6'h31, 6'd5);
        trigger = 1'b0;
        check(ready && !busy, "ready low or busy high on the edge of the trigger and the write");
        step();
        check(!busy && !trigger_error && !load_error,
              "a trigger with a write played or set a flag one edge after it");
        step();
        check(!busy && trigger_error && !load_error,
              "a trigger with a write was not flagged two edges after it, or the write was refused");
        wait_ready();
        changed = DESCENDING;
        changed[6 +: 6] = 6'd5;
        play_plain(2'd3, changed, 4'b0101);
        clear_flags();
        trigger = 1'b1;
        write_word(AMPLITUDE_I, 6'd50);
        sampled = written;
        trigger = 1'b0;
        step(2);
        check(!busy && trigger_error && !load_error, "a trigger with an amplitude write was not refused");
        step();
        check(amplitude_i == 6'd50, "an amplitude write with a trigger did not land three edges after it");
        wait_ready();
        check(ready_edge - sampled - 1 == 8,
              $sformatf("ready low for %0d cycles after an amplitude write with a trigger, expected 8",
                        ready_edge - sampled - 1));
        clear_flags();

        // Refuse a clear while busy, and land one with a trigger on its edge
        begin_test("refused_clear");
        start_awake(6'd1);
        load_waveform(2'd1, RAMP, 4'b0001);
        play(2'd1, RAMP, 4'b0001, 4, 8, 1, CONTROL, CLEAR | 6'd1, -1, 0);
        check(trigger_error_at[6] && trigger_error_at[13] && trigger_error,
              "the refused clear removed trigger_error");
        check(!load_error_at[9] && load_error_at[10] && load_error, "the refused clear did not set load_error");
        check(!lo_enable, "the refused clear wrote lo_enable");
        wait_ready();
        trigger = 1'b1;
        select = 2'd1;
        write_word(CONTROL, CLEAR | 6'd1);
        trigger = 1'b0;
        step(2);
        check(!busy && trigger_error && load_error, "a flag fell before the clear landed");
        step();
        check(!busy && trigger_error && !load_error && lo_enable,
              "a clear with a trigger on its edge did not land, or removed that trigger's flag");

        // Clear the flags, keeping those of triggers on and after the clear's edge
        // A trigger on edge k after the clear's sampling edge, or none for k = 4.
        // A write one edge ahead of the clear keeps ready low on the clear's
        // own edge.
        begin_test("clear_then_refused_trigger");
        for (int offset = 0; offset <= 4; offset++) begin
            start_awake(6'd1);
            play(2'd0, 66'd0, 4'b0000, 3, 4, 1, 6'd0, 6'd1, -1, 0);
            check(trigger_error && load_error, "error flags not set");
            if (offset == 0) write_word(6'h33, 6'd5);
            load_valid = 1'b1;
            load_address = CONTROL;
            load_data = CLEAR;
            trigger = offset == 0;
            step();
            idle_inputs();
            for (int k = 1; k <= 4; k++) begin
                trigger = offset == k && k <= 3;
                step();
                trigger = 1'b0;
                if (k <= 2)
                    check(trigger_error && load_error, "a flag fell before the clear landed");
                if (k == 3)
                    check(trigger_error == (offset <= 1) && !load_error,
                          $sformatf("trigger_error %b, load_error %b on the landing edge, trigger on edge %0d",
                                    trigger_error, load_error, offset));
                if (k == 4)
                    check(trigger_error == (offset <= 2) && !load_error && busy == (offset == 3),
                          $sformatf("trigger_error %b, load_error %b, busy %b one edge after the landing edge, trigger on edge %0d",
                                    trigger_error, load_error, busy, offset));
            end
            step(26);
        end

        // Settle counts with each cause
        // ready stays low for 8N cycles from the edge after the cause's sampling edge.
        begin_test("settle_counts");
        start_awake(6'd0);
        write_word(AMPLITUDE_I, 6'd9);
        sampled = written;
        wait_ready();
        check(ready_edge - sampled - 1 == 8, $sformatf("count 0: ready low for %0d cycles, expected 8",
                                                       ready_edge - sampled - 1));

        reset_sequencer(1'b1);
        write_word(SETTLE, 6'd3);
        step(3);
        wake();
        wait_ready();
        check(ready_edge - released - 1 == 24, $sformatf("count 3 before the release: %0d cycles, expected 24",
                                                         ready_edge - released - 1));

        sleep = 1'b1;
        step(3);
        sleep = 1'b0;
        write_word(SETTLE, 6'd5);
        released = written;
        wait_ready();
        check(ready_edge - released - 1 == 40, $sformatf("count 5 with the release: %0d cycles, expected 40",
                                                         ready_edge - released - 1));

        sleep = 1'b1;
        step(3);
        write_word(SETTLE, 6'd4);
        wake();
        wait_ready();
        check(ready_edge - released - 1 == 32, $sformatf("count 4 just before the release: %0d cycles, expected 32",
                                                         ready_edge - released - 1));

        sleep = 1'b1;
        step(3);
        wake();
        write_word(SETTLE, 6'd6);
        wait_ready();
        check(ready_edge - released - 1 == 32, $sformatf("count 6 after the release: %0d cycles, expected 32",
                                                         ready_edge - released - 1));
        write_word(AMPLITUDE_Q, 6'd3);
        sampled = written;
        wait_ready();
        check(ready_edge - sampled - 1 == 48, $sformatf("count 6 at the next cause: %0d cycles, expected 48",
                                                        ready_edge - sampled - 1));

        write_word(AMPLITUDE_I, 6'd2);
        sampled = written;
        write_word(SETTLE, 6'd1);
        wait_ready();
        check(ready_edge - sampled - 1 == 48,
              $sformatf("count 1 one edge after an amplitude write: %0d cycles, expected 48", ready_edge - sampled - 1));

        write_word(SETTLE, 6'd2);
        write_word(AMPLITUDE_I, 6'd4);
        step(6);
        write_word(AMPLITUDE_Q, 6'd5);
        sampled = written;
        wait_ready();
        check(ready_edge - sampled - 1 == 16, $sformatf("restarted count: %0d cycles, expected 16",
                                                        ready_edge - sampled - 1));

        // A wake-up that ends while a pulse plays ends 8N cycles after its release
        // Sleep is sampled high on edges 5 and 6, so the release is sampled on
        // edge 7 and the count runs from edge 8.
        begin_test("g5_refused_amplitude_write");
        for (int variant = 0; variant < 3; variant++) begin
            start_awake(6'd1);
            load_waveform(2'd0, SKEWED, 4'b0011);
            play(2'd0, SKEWED, 4'b0011, -1, variant == 1 ? 12 : 11, variant == 2 ? 2 : 1,
                 AMPLITUDE_I, 6'd33, 5, 2);
            check(!power_down_at[5] && power_down_at[6] && power_down_at[7] && !power_down_at[8],
                  "sleep was not sampled high on edges 5 and 6 only");
            check(busy_at[12], "the pulse ended before the writes");
            check(load_error_at[variant == 1 ? 14 : 13], "the amplitude write was not refused");
            check(amplitude_i == 6'd0, "the refused amplitude write landed");
            first = first_ready(8);
            case (variant)
                0:       timing = "four edges";
                1:       timing = "five edges";
                default: timing = "four and five edges";
            endcase
            check(first == 16, $sformatf("write %s after the release: ready low for %0d cycles from edge 8, expected 8",
                                         timing, first < 0 ? -1 : first - 8));
            clear_flags();
        end

        // Ignore requests on the two edges after the release of reset
        // The input registers first sample on the third edge, where sleep is
        // high, so the trigger there is refused and the write lands.
        begin_test("requests_around_release");
        idle_inputs();
        sleep = 1'b1;
        reset_n = 1'b0;
        step(2);
        reset_n = 1'b1;
        trigger = 1'b1;
        load_valid = 1'b1;
        for (int k = 1; k <= 5; k++) begin
            if (k <= 3) begin
                load_address = k == 1 ? AMPLITUDE_I : 6'(k);
                load_data = 6'(k + 20);
            end
            step();
            if (k == 3) idle_inputs();
            check(trigger_error == (k == 5) && !load_error && !busy,
                  $sformatf("trigger_error %b, load_error %b, busy %b after edge %0d of the release",
                            trigger_error, load_error, busy, k));
        end
        step(3);
        check(amplitude_i == 6'd0, "a write on the first edge after the release landed");
        check(weight == {6'd0, 6'd0, 6'd0, 6'd0, 6'd0, 6'd0, 6'd0, 6'd23, 6'd0, 6'd0, 6'd0},
              $sformatf("weight %h after writes on edges 2 and 3 of the release", weight));

        // Reset in the middle of a pulse
        begin_test("reset_mid_pulse");
        start_awake(6'd3);
        write_word(AMPLITUDE_I, 6'd40);
        write_word(CONTROL, 6'd1);
        wait_ready();
        load_waveform(2'd1, RAMP, 4'b1111);
        select = 2'd1;
        trigger = 1'b1;
        step();
        trigger = 1'b0;
        step(8);
        check(busy && segment_enable_i != 11'd0, "no pulse before the reset");
        #(PERIOD / 4);
        reset_n = 1'b0;
        sleep = 1'b1;
        #1;
        check(outputs === RESET_VALUE, $sformatf("outputs %h one picosecond after reset fell", outputs));
        reset_sequencer(1'b1);
        wake();
        wait_ready();
        check(ready_edge - released - 1 == 160,
              $sformatf("ready low for %0d cycles after the release, expected 160 by the reset count",
                        ready_edge - released - 1));
        select = 2'd1;
        step(4);
        check(weight == 66'd0 && !polarity_i && !polarity_q, "the store kept a word through reset");
        check(amplitude_i == 6'd0 && !lo_enable, "a shared register kept its value through reset");
        play_plain(2'd1, 66'd0, 4'b0000);

        // Random host sequences
        for (int run = 1; run <= 3; run++) begin
            begin_test($sformatf("random_seed_%0d", run));
            random_run(run, 2000);
        end

        check(model.unknown_inputs == 0, $sformatf("the model saw unknown inputs awake %0d times",
                                                   model.unknown_inputs));

        $display("");
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
