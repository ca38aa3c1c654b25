// Sequencer testbench
`timescale 1ps/1ps

module sequencer_tb;

    localparam int PERIOD = 1000;
    localparam int SEGMENTS = 11;
    localparam int PULSE_EDGES = 27;
    localparam int WAIT_LIMIT = 2000;

    // Shared register addresses
    localparam logic [5:0] AMPLITUDE_I = 6'd12;
    localparam logic [5:0] AMPLITUDE_Q = 6'd13;
    localparam logic [5:0] CONTROL = 6'd14;
    localparam logic [5:0] SETTLE = 6'd15;

    // Weights, segment 10 first
    localparam logic [65:0] RAISED_COSINE = {6'd9, 6'd26, 6'd41, 6'd53, 6'd60, 6'd63,
                                             6'd60, 6'd53, 6'd41, 6'd26, 6'd9};
    localparam logic [65:0] RAMP = {6'd48, 6'd40, 6'd36, 6'd34, 6'd33, 6'd32,
                                    6'd16, 6'd8, 6'd4, 6'd2, 6'd1};
    localparam logic [65:0] ALTERNATE = {6'd21, 6'd42, 6'd21, 6'd42, 6'd21, 6'd42,
                                         6'd21, 6'd42, 6'd21, 6'd42, 6'd21};
    localparam logic [65:0] DESCENDING = {6'd3, 6'd7, 6'd12, 6'd19, 6'd24, 6'd31,
                                          6'd38, 6'd45, 6'd50, 6'd57, 6'd62};
    localparam logic [65:0] ZERO = 66'd0;

    // Share the ports and instance
    // Icarus looks for the file from the working directory, so compile from
    // the project root, as make does.
`include "sequencer_ports.svh"

    always #(PERIOD / 2) clock = ~clock;

    // Count rising edges
    int edge_count = 0;

    always @(posedge clock) edge_count <= edge_count + 1;

    // Keep the score
    int    passed = 0;
    int    failed = 0;
    int    errors = 0;
    string failures [$];
    string current;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            errors++;
            if (errors <= 5) $display("  FAIL %s: %s (edge %0d)", current, message, edge_count);
        end
    endtask

    task automatic begin_test(input string name);
        current = name;
        errors = 0;
        $display("test %s", name);
    endtask

    task automatic end_test;
        if (errors == 0) begin
            passed++;
            $display("  pass");
        end else begin
            failed++;
            failures.push_back(current);
            $display("  %0d failed checks", errors);
        end
    endtask

    // Check that every output is known
    // The XOR reduction is unknown if any bit is. It stands in for $isunknown,
    // which this Icarus gets wrong for a vector wider than 64 bits inside a
    // function.
    function automatic bit outputs_known;
        return (^outputs) !== 1'bx;
    endfunction

    // Step to the next falling edge
    // Inputs change and outputs are read on falling edges, half a period
    // away from the sampling edge.
    task automatic step(input int cycles = 1);
        repeat (cycles) begin
            @(negedge clock);
            check(outputs_known(), "an output is unknown");
        end
    endtask

    // Reset the sequencer, asleep
    task automatic reset_dut;
        @(negedge clock);
        reset_n = 1'b0;
        trigger = 1'b0;
        select = 2'd0;
        sleep = 1'b1;
        load_valid = 1'b0;
        load_address = 6'd0;
        load_data = 6'd0;
        repeat (4) @(negedge clock);
        reset_n = 1'b1;
        repeat (6) @(negedge clock);
    endtask

    // Count edges until ready rises
    // Take at least one step, because ready only falls one edge after the
    // sampling edge of a write.
    task automatic ready_delay(output int cycles);
        cycles = 0;
        do begin
            step();
            cycles++;
        end while (!ready && cycles < WAIT_LIMIT);
    endtask

    // Check the number of edges from the current edge until ready rises
    // ready rises 8N + 1 edges after the sampling edge of a release of sleep
    // or an amplitude write.
    task automatic expect_ready(input int expected, input string after);
        int cycles;

        ready_delay(cycles);
        check(cycles == expected, $sformatf("ready rose %0d edges after %s, expected %0d",
                                            cycles, after, expected));
    endtask

    // Release sleep and wait for ready
    task automatic wake;
        int cycles;

        sleep = 1'b0;
        step();
        ready_delay(cycles);
        check(ready, "ready never rose after the release of sleep");
    endtask

    // Write one word, sampled on the next rising edge
    task automatic write_word(input logic [5:0] address, input logic [5:0] data);
        load_valid = 1'b1;
        load_address = address;
        load_data = data;
        step();
        load_valid = 1'b0;
        load_address = 6'd0;
        load_data = 6'd0;
    endtask

    // Wait until the written words have landed
    task automatic settle_write;
        int cycles;

        ready_delay(cycles);
        check(ready, "ready never returned after a write");
    endtask

    // Write every word of one waveform
    task automatic load_waveform(input logic [1:0] waveform, input logic [65:0] weights,
                                 input logic [3:0] path);
        for (int k = 0; k < SEGMENTS; k++)
            write_word({waveform, 4'(k)}, weights[6*k +: 6]);
        write_word({waveform, 4'd11}, {2'b00, path});
        settle_write();
    endtask

    // Expected enables after rising edge j of a pulse
    // Edge 0 samples the trigger, edges 4 to 14 enable segments 0 to 10, and
    // edges 15 to 25 disable them from segment 10 down.
    function automatic logic [10:0] staircase(input int j);
        int count;

        if (j < 4)       count = 0;
        else if (j < 15) count = j - 3;
        else if (j < 26) count = 25 - j;
        else             count = 0;
        return 11'((1 << count) - 1);
    endfunction

    // Play one pulse and check it edge by edge
    // The trigger is sampled on the next rising edge, edge 0, and ready must
    // still be high after that edge. A second trigger and a write can be
    // injected on chosen edges of the pulse, and the select input is inverted
    // after edge 0 to show that it is held.
    task automatic play(input logic [1:0] waveform, input logic [65:0] weights,
                        input logic [3:0] path, input int trigger_edge = -1,
                        input int write_edge = -1, input logic [5:0] write_address = 6'd0,
                        input logic [5:0] write_data = 6'd0);
        logic [10:0] expected;

        trigger = 1'b1;
        select = waveform;
        load_valid = (write_edge == 0);
        load_address = write_address;
        load_data = write_data;

        for (int j = 0; j < PULSE_EDGES; j++) begin
            step();
            if (j == 0) check(ready, "ready low on the trigger's sampling edge");
            trigger = (trigger_edge == j + 1);
            select = ~waveform;
            load_valid = (write_edge == j + 1);

            expected = staircase(j);
            check(segment_enable_i === (path[0] ? expected : 11'd0),
                  $sformatf("segment_enable_i %b, expected %b after edge %0d",
                            segment_enable_i, path[0] ? expected : 11'd0, j));
            check(segment_enable_q === (path[1] ? expected : 11'd0),
                  $sformatf("segment_enable_q %b, expected %b after edge %0d",
                            segment_enable_q, path[1] ? expected : 11'd0, j));
            check(busy === (j >= 1 && j < 25), $sformatf("busy %b after edge %0d", busy, j));
            if (j >= 3 && j <= 25) begin
                check(weight === weights,
                      $sformatf("weight %h, expected %h after edge %0d", weight, weights, j));
                check(polarity_i === path[2] && polarity_q === path[3],
                      $sformatf("polarity %b%b after edge %0d", polarity_q, polarity_i, j));
            end
        end
        trigger = 1'b0;
        select = 2'd0;
        load_valid = 1'b0;
        load_address = 6'd0;
        load_data = 6'd0;
    endtask

    logic [65:0] changed;
    int          start_edge;
    logic [1:0]  walk [$];
    logic [67:0] words;
    int unsigned seed;

    // The words of the four waveforms of idle_select_whole_words
    // weight and polarity_q, polarity_i as one 68-bit value
    function automatic logic [67:0] waveform_words(input logic [1:0] waveform);
        case (waveform)
            2'd0:    return {2'b00, RAISED_COSINE};
            2'd1:    return {2'b01, RAMP};
            2'd2:    return {2'b10, ALTERNATE};
            default: return {2'b11, DESCENDING};
        endcase
    endfunction

    initial begin
        $display("sequencer testbench");

        begin_test("sequence_i_only");
        reset_dut();
        wake();
        load_waveform(2'd1, RAISED_COSINE, 4'b0101);
        play(2'd1, RAISED_COSINE, 4'b0101);
        check(!trigger_error && !load_error, "an error flag is set");
        end_test();

        begin_test("sequence_q_only");
        reset_dut();
        wake();
        load_waveform(2'd2, RAMP, 4'b1010);
        play(2'd2, RAMP, 4'b1010);
        check(!trigger_error && !load_error, "an error flag is set");
        end_test();

        begin_test("sequence_both");
        reset_dut();
        wake();
        load_waveform(2'd3, ALTERNATE, 4'b0111);
        play(2'd3, ALTERNATE, 4'b0111);
        check(!trigger_error && !load_error, "an error flag is set");
        end_test();

        begin_test("latency_four_cycles");
        reset_dut();
        wake();
        load_waveform(2'd0, RAISED_COSINE, 4'b0001);
        trigger = 1'b1;
        step();
        trigger = 1'b0;
        start_edge = edge_count;
        check(!busy, "busy rose on the trigger's sampling edge");
        step();
        check(busy, "busy did not rise one edge after the trigger's sampling edge");
        while (segment_enable_i == 11'd0 && edge_count - start_edge < 10) step();
        check(edge_count - start_edge == 4,
              $sformatf("first enable %0d edges after the trigger's sampling edge", edge_count - start_edge));
        check(segment_enable_i == 11'd1, "segment 0 is not the first enabled");
        end_test();

        begin_test("select_all_waveforms");
        reset_dut();
        wake();
        load_waveform(2'd0, RAISED_COSINE, 4'b0001);
        load_waveform(2'd1, RAMP, 4'b0110);
        load_waveform(2'd2, ALTERNATE, 4'b1001);
        load_waveform(2'd3, DESCENDING, 4'b1110);
        play(2'd3, DESCENDING, 4'b1110);
        play(2'd0, RAISED_COSINE, 4'b0001);
        play(2'd2, ALTERNATE, 4'b1001);
        play(2'd1, RAMP, 4'b0110);
        end_test();

        begin_test("refuse_trigger_busy");
        reset_dut();
        wake();
        load_waveform(2'd1, RAMP, 4'b0001);
        play(2'd1, RAMP, 4'b0001, 5);
        check(trigger_error, "trigger_error not set");
        check(!load_error, "load_error set");
        end_test();

        begin_test("refuse_trigger_last_busy_edge");
        reset_dut();
        wake();
        load_waveform(2'd1, RAMP, 4'b0001);
        play(2'd1, RAMP, 4'b0001, 24);
        check(trigger_error, "trigger_error not set");
        end_test();

        begin_test("refuse_trigger_asleep");
        reset_dut();
        wake();
        load_waveform(2'd0, RAMP, 4'b0001);
        sleep = 1'b1;
        trigger = 1'b1;
        step();
        trigger = 1'b0;
        check(ready && !busy, "not ready on the edge that first samples sleep");
        step();
        check(!busy && !trigger_error, "a trigger with sleep on its edge played or was flagged one edge after it");
        step();
        check(trigger_error, "a trigger with sleep on its edge was not flagged two edges after it");
        step(4);
        check(!busy && segment_enable_i == 11'd0, "a trigger with sleep on its edge played");
        write_word(CONTROL, 6'b100000);
        step(3);
        check(!trigger_error, "trigger_error not cleared");
        check(power_down && !ready, "not asleep");
        trigger = 1'b1;
        step();
        trigger = 1'b0;
        step(4);
        check(!busy && segment_enable_i == 11'd0, "the pulse played while asleep");
        check(trigger_error, "trigger_error not set");
        end_test();

        begin_test("refuse_trigger_settling");
        reset_dut();
        wake();
        load_waveform(2'd0, RAMP, 4'b0001);
        write_word(AMPLITUDE_I, 6'd40);
        step(10);
        check(!ready, "ready high while settling");
        trigger = 1'b1;
        step();
        trigger = 1'b0;
        step(4);
        check(!busy && segment_enable_i == 11'd0, "the pulse played while settling");
        check(trigger_error, "trigger_error not set");
        end_test();

        begin_test("refuse_trigger_landing");
        reset_dut();
        wake();
        load_waveform(2'd0, RAMP, 4'b0001);
        write_word(6'd3, 6'd17);
        trigger = 1'b1;
        step();
        trigger = 1'b0;
        check(!ready, "ready high while the word lands");
        step();
        check(!busy, "the trigger was accepted while the word landed");
        step();
        check(trigger_error, "trigger_error not set");
        check(ready, "ready low three edges after the write");
        changed = RAMP;
        changed[18 +: 6] = 6'd17;
        play(2'd0, changed, 4'b0001);
        end_test();

        begin_test("refuse_write_busy");
        reset_dut();
        wake();
        load_waveform(2'd2, RAISED_COSINE, 4'b0011);
        play(2'd2, RAISED_COSINE, 4'b0011, -1, 6, 6'h25, 6'd1);
        check(load_error, "load_error not set");
        check(!trigger_error, "trigger_error set");
        play(2'd2, RAISED_COSINE, 4'b0011);
        end_test();

        begin_test("refuse_amplitude_busy");
        reset_dut();
        wake();
        play(2'd0, ZERO, 4'b0000, -1, 10, AMPLITUDE_Q, 6'd33);
        check(load_error, "load_error not set");
        check(amplitude_q == 6'd0, "amplitude_q changed");
        check(ready, "ready low after the refused amplitude write");
        end_test();

        begin_test("trigger_and_write_same_cycle");
        reset_dut();
        wake();
        load_waveform(2'd1, DESCENDING, 4'b0101);
        trigger = 1'b1;
        select = 2'd1;
        write_word(6'h11, 6'd5);
        trigger = 1'b0;
        step();
        check(!busy && !trigger_error, "the trigger played or was flagged one edge after it");
        step();
        check(!busy && trigger_error, "trigger_error not set two edges after the trigger");
        check(!load_error, "load_error set");
        settle_write();
        changed = DESCENDING;
        changed[6 +: 6] = 6'd5;
        play(2'd1, changed, 4'b0101);
        end_test();

        begin_test("trigger_and_amplitude_same_cycle");
        reset_dut();
        wake();
        load_waveform(2'd1, DESCENDING, 4'b0101);
        trigger = 1'b1;
        select = 2'd1;
        write_word(AMPLITUDE_I, 6'd50);
        trigger = 1'b0;
        expect_ready(161, "the write");
        check(!busy && segment_enable_i == 11'd0, "the trigger played");
        check(trigger_error, "trigger_error not set");
        check(!load_error, "load_error set");
        check(amplitude_i == 6'd50, "amplitude_i not written");
        end_test();

        begin_test("ready_after_wake_default");
        reset_dut();
        sleep = 1'b0;
        step();
        check(power_down, "power_down fell on the edge that samples sleep low");
        expect_ready(161, "the release");
        check(!power_down, "power_down did not follow sleep");
        end_test();

        begin_test("ready_after_amplitude_default");
        reset_dut();
        wake();
        write_word(AMPLITUDE_I, 6'd63);
        expect_ready(161, "the write");
        check(amplitude_i == 6'd63, "amplitude_i not written");
        end_test();

        begin_test("ready_after_amplitude_written");
        reset_dut();
        wake();
        write_word(SETTLE, 6'd5);
        write_word(AMPLITUDE_Q, 6'd16);
        expect_ready(41, "the write");
        check(amplitude_q == 6'd16, "amplitude_q not written");
        end_test();

        begin_test("ready_after_wake_written");
        reset_dut();
        wake();
        write_word(SETTLE, 6'd63);
        step(2);
        sleep = 1'b1;
        step(3);
        sleep = 1'b0;
        step();
        expect_ready(505, "the release");
        end_test();

        begin_test("settle_count_zero");
        reset_dut();
        wake();
        write_word(SETTLE, 6'd0);
        write_word(AMPLITUDE_I, 6'd8);
        expect_ready(9, "the write");
        end_test();

        begin_test("amplitude_restarts_count");
        reset_dut();
        wake();
        write_word(SETTLE, 6'd2);
        write_word(AMPLITUDE_I, 6'd8);
        step(9);
        check(!ready, "ready high while settling");
        write_word(AMPLITUDE_Q, 6'd9);
        expect_ready(17, "the second write");
        end_test();

        begin_test("shared_registers");
        reset_dut();
        wake();
        write_word(6'h3C, 6'd45);
        write_word(6'h1D, 6'd27);
        write_word(6'h2E, 6'd1);
        settle_write();
        check(amplitude_i == 6'd45, $sformatf("amplitude_i %0d", amplitude_i));
        check(amplitude_q == 6'd27, $sformatf("amplitude_q %0d", amplitude_q));
        check(lo_enable, "lo_enable not set");
        write_word(CONTROL, 6'd0);
        step(3);
        check(!lo_enable, "lo_enable not cleared");
        end_test();

        begin_test("clear_errors");
        reset_dut();
        wake();
        play(2'd0, ZERO, 4'b0000, 3, 4, 6'd0, 6'd1);
        check(trigger_error && load_error, "error flags not set");
        write_word(CONTROL, 6'b000001);
        step(3);
        check(trigger_error && load_error, "a control write without bit 5 cleared a flag");
        check(lo_enable, "lo_enable not written");
        write_word(CONTROL, 6'b100001);
        step(3);
        check(!trigger_error && !load_error, "error flags not cleared");
        check(lo_enable, "lo_enable not written with the clear");
        end_test();

        begin_test("power_down_follows_sleep");
        reset_dut();
        check(power_down, "power_down low after reset while asleep");
        sleep = 1'b0;
        #1;
        check(power_down, "power_down fell before the edge");
        step();
        check(power_down, "power_down fell on the edge that samples sleep low");
        step();
        check(!power_down, "power_down did not fall");
        sleep = 1'b1;
        step();
        check(!power_down, "power_down rose on the edge that samples sleep high");
        step();
        check(power_down && !ready, "power_down did not rise");
        end_test();

        // Walk every ordered pair of selects, then a seeded random run
        begin_test("idle_select_whole_words");
        reset_dut();
        wake();
        for (int w = 0; w < 4; w++) begin
            words = waveform_words(2'(w));
            load_waveform(2'(w), words[65:0], {words[67:66], 2'b11});
        end
        walk = '{0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0};
        seed = 5;
        repeat (200) walk.push_back(2'($urandom(seed) % 4));
        foreach (walk[i]) begin
            select = walk[i];
            step();
            if (i >= 3)
                check({polarity_q, polarity_i, weight} === waveform_words(walk[i-3]),
                      $sformatf("select %0d followed by %0d shows weight %h, polarity %b%b",
                                walk[i-3], walk[i-2], weight, polarity_q, polarity_i));
        end
        select = 2'd0;
        end_test();

        // Refuse triggers on the clear's edge and the next two
        begin_test("clear_then_refused_trigger");
        reset_dut();
        wake();
        play(2'd0, ZERO, 4'b0000, 3, 4, 6'd0, 6'd1);
        check(trigger_error && load_error, "error flags not set");
        settle_write();
        write_word(CONTROL, 6'b100001);
        step();
        check(trigger_error && load_error, "the flags fell before the control word landed");
        trigger = 1'b1;
        step();
        trigger = 1'b0;
        check(trigger_error && load_error, "the flags fell before the control word landed");
        step();
        check(!busy, "a trigger two edges after the clear was accepted");
        check(!load_error, "load_error not cleared");
        step();
        check(trigger_error, "the trigger two edges after the clear was refused without a flag");
        step(3);
        check(trigger_error && !load_error, "the flags changed after the refusal");
        check(lo_enable, "lo_enable not written with the clear");

        settle_write();
        write_word(CONTROL, 6'b100000);
        trigger = 1'b1;
        step();
        trigger = 1'b0;
        step(3);
        check(!busy, "a trigger one edge after the clear was accepted");
        check(trigger_error, "the trigger one edge after the clear lost its flag");
        check(!lo_enable, "lo_enable not cleared");

        settle_write();
        play(2'd0, ZERO, 4'b0000, -1, 4, 6'd0, 6'd1);
        check(load_error, "load_error not set");
        write_word(CONTROL, 6'b100000);
        step(3);
        check(!trigger_error && !load_error, "error flags not cleared");
        write_word(6'h33, 6'd5);
        trigger = 1'b1;
        write_word(CONTROL, 6'b100000);
        trigger = 1'b0;
        step(3);
        check(!busy, "a trigger on the clear's own edge was accepted while ready was low");
        check(trigger_error, "the trigger on the clear's own edge lost its flag");
        check(!load_error, "load_error not cleared");

        settle_write();
        write_word(CONTROL, 6'b100000);
        step(2);
        play(2'd0, ZERO, 4'b0000);
        check(!trigger_error && !load_error, "a trigger three edges after the clear was flagged");
        end_test();

        // Write the settle count with and just after its cause
        begin_test("settle_write_with_wake");
        reset_dut();
        sleep = 1'b0;
        write_word(SETTLE, 6'd3);
        expect_ready(25, "the release");
        sleep = 1'b1;
        step(3);
        sleep = 1'b0;
        step();
        write_word(SETTLE, 6'd5);
        expect_ready(24, "the write");
        write_word(AMPLITUDE_I, 6'd1);
        write_word(SETTLE, 6'd2);
        expect_ready(40, "the write");
        write_word(AMPLITUDE_Q, 6'd1);
        expect_ready(17, "the write");
        end_test();

        $display("");
        foreach (failures[i]) $display("failed: %s", failures[i]);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
