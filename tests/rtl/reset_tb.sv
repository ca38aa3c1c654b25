// Sequencer reset test
`timescale 1ps/1ps

module reset_tb;

    localparam int PERIOD = 1000;

    // Share the ports and instance
    // Icarus looks for the file from the working directory, so compile from
    // the project root, as make does.
`include "sequencer_ports.svh"

    // Keep the score
    int passed = 0;
    int failed = 0;
    int unknown_after_reset = 0;

    task automatic report(input string name, input bit condition, input string detail);
        if (condition) begin
            passed++;
            $display("test %s: pass", name);
        end else begin
            failed++;
            $display("test %s: FAIL, %s", name, detail);
        end
    endtask

    function automatic int unknown_bits;
        int count = 0;

        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    // Run the clock only when asked
    bit running = 1'b0;

    always #(PERIOD / 2) if (running) clock = ~clock;

    task automatic edges(input int count);
        repeat (count) @(negedge clock);
    endtask

    // Write one word at the next falling edge
    task automatic write_word(input logic [5:0] address, input logic [5:0] data);
        load_valid = 1'b1;
        load_address = address;
        load_data = data;
        edges(1);
        load_valid = 1'b0;
    endtask

    // Wait at most 1000 cycles for ready
    task automatic wait_ready;
        for (int cycles = 0; !ready && cycles < 1000; cycles++) edges(1);
    endtask

    // Trigger at the next rising edge and step eight cycles into the pulse
    task automatic trigger_pulse;
        trigger = 1'b1;
        edges(1);
        trigger = 1'b0;
        edges(8);
    endtask

    int count;
    int stale;
    bit still_asleep;

    initial begin
        $display("sequencer reset test");

        // Assert reset with the clock stopped
        #(PERIOD);
        reset_n = 1'b0;
        #(PERIOD);
        count = unknown_bits();
        report("known_in_reset_without_clock", count == 0,
               $sformatf("%0d output bits unknown", count));
        report("values_in_reset_without_clock", outputs === RESET_VALUE,
               $sformatf("outputs %h", outputs));

        // Release with the clock running, asleep
        running = 1'b1;
        edges(3);
        reset_n = 1'b1;
        edges(8);
        unknown_after_reset = unknown_bits();
        report("known_after_reset", unknown_after_reset == 0,
               $sformatf("%0d output bits unknown", unknown_after_reset));
        report("values_after_reset", outputs === RESET_VALUE, $sformatf("outputs %h", outputs));

        // Stay asleep until sleep falls
        edges(20);
        report("asleep_until_release", power_down && !ready, "power_down fell while asleep");

        // Release sleep, power_down falling one edge after the edge that samples it
        sleep = 1'b0;
        edges(1);
        still_asleep = power_down;
        edges(1);
        report("power_down_follows_release", still_asleep && !power_down,
               still_asleep ? "power_down still high" : "power_down fell on the edge that samples sleep low");

        // Program a waveform and start a pulse
        wait_ready();
        for (int k = 0; k < 11; k++) write_word(6'(k), 6'd63);
        write_word(6'd11, 6'b000011);
        write_word(6'd12, 6'd40);
        write_word(6'd14, 6'd1);
        wait_ready();
        trigger_pulse();
        report("pulse_running", busy && segment_enable_i != 11'd0 && weight != 66'd0,
               "no pulse before the reset");

        // Assert reset between edges in the middle of the pulse
        #(PERIOD / 4);
        reset_n = 1'b0;
        sleep = 1'b1;
        #1;
        report("asynchronous_assertion", outputs === RESET_VALUE,
               $sformatf("outputs %h one picosecond after reset fell", outputs));
        edges(4);
        reset_n = 1'b1;
        edges(8);
        count = unknown_bits();
        report("known_after_second_reset", count == 0, $sformatf("%0d output bits unknown", count));
        report("values_after_second_reset", outputs === RESET_VALUE,
               $sformatf("outputs %h", outputs));

        // Play the waveform again, cleared by the reset
        sleep = 1'b0;
        edges(1);
        wait_ready();
        trigger_pulse();
        report("store_cleared", busy && weight == 66'd0 && segment_enable_i == 11'd0
               && segment_enable_q == 11'd0, "the store kept a word through reset");
        report("shared_cleared", amplitude_i == 6'd0 && !lo_enable,
               "a shared register kept its value through reset");

        // Program the waveform again and show it on the outputs while idle
        for (int cycles = 0; busy && cycles < 1000; cycles++) edges(1);
        wait_ready();
        for (int k = 0; k < 11; k++) write_word(6'(k), 6'(k + 21));
        write_word(6'd11, 6'b001111);
        edges(5);
        report("words_before_short_reset", weight != 66'd0 && polarity_i && polarity_q,
               $sformatf("weight %h, polarity %b%b", weight, polarity_q, polarity_i));

        // Pulse reset_n low between two rising edges, asleep
        // No edge falls in the pulse, so the store is only cleared after it.
        sleep = 1'b1;
        edges(3);
        @(posedge clock);
        #(PERIOD / 10);
        reset_n = 1'b0;
        #(PERIOD * 6 / 10);
        reset_n = 1'b1;
        stale = 0;
        for (int cycle = 1; cycle <= 12; cycle++) begin
            edges(1);
            if (outputs !== RESET_VALUE) begin
                stale++;
                if (stale <= 3)
                    $display("  after edge %0d of the release: weight %h, polarity %b%b",
                             cycle, weight, polarity_q, polarity_i);
            end
        end
        report("short_reset_pulse", stale == 0,
               $sformatf("%0d cycles with outputs away from their reset values", stale));

        // Play the waveform cleared by the short reset
        sleep = 1'b0;
        edges(1);
        wait_ready();
        trigger_pulse();
        report("store_cleared_by_short_reset", busy && weight == 66'd0 && !polarity_i
               && !polarity_q && segment_enable_i == 11'd0 && segment_enable_q == 11'd0,
               "the store kept a word through the short reset");

        $display("");
        $display("reset_unknown_outputs = %0d", unknown_after_reset);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
