// Testbench of the real-number model

`timescale 1ns / 1fs

module model_tb;

    `include "model_parameters.svh"

    localparam int  SAMPLES_PER_PERIOD = 32;
    localparam real LO_AMPLITUDE = 0.4;
    localparam real PI = 3.141592653589793;
    localparam int  AMPLITUDE_I_WORD = 12;
    localparam int  AMPLITUDE_Q_WORD = 13;
    localparam int  CONTROL_WORD = 14;
    localparam int  SETTLE_WORD = 15;

    // Host side of the sequencer
    logic        clock = 1'b0;
    logic        reset_n = 1'b0;
    logic        trigger = 1'b0;
    logic [1:0]  select = 2'b00;
    logic        sleep = 1'b1;
    logic        load_valid = 1'b0;
    logic [5:0]  load_address = '0;
    logic [5:0]  load_data = '0;
    logic        busy;
    logic        ready;
    logic        trigger_error;
    logic        load_error;

    // Sequencer outputs
    logic [10:0] sequencer_enable_i;
    logic [10:0] sequencer_enable_q;
    logic [65:0] sequencer_weight;
    logic [5:0]  sequencer_amplitude_i;
    logic [5:0]  sequencer_amplitude_q;
    logic        sequencer_polarity_i;
    logic        sequencer_polarity_q;
    logic        sequencer_lo_enable;
    logic        sequencer_power_down;

    // Direct drive of the static mode
    logic        static_mode = 1'b0;
    logic [10:0] static_enable_i = '0;
    logic [10:0] static_enable_q = '0;
    logic [65:0] static_weight = '0;
    logic [5:0]  static_amplitude = '0;
    logic        static_polarity_i = 1'b0;
    logic        static_polarity_q = 1'b0;
    logic        static_lo_enable = 1'b0;
    logic        static_power_down = 1'b1;

    // Macro pins
    real         vdd = 0.0;
    real         vss = 0.0;
    real         lo_ip = 0.0;
    real         lo_in = 0.0;
    real         lo_qp = 0.0;
    real         lo_qn = 0.0;
    real         rf_out;
    logic [10:0] segment_enable_i;
    logic [10:0] segment_enable_q;
    logic [65:0] weight;
    logic [5:0]  amplitude_i;
    logic [5:0]  amplitude_q;
    logic        polarity_i;
    logic        polarity_q;
    logic        lo_enable;
    logic        power_down;

    sequencer sequencer (
        .clock(clock), .reset_n(reset_n), .trigger(trigger), .select(select), .sleep(sleep),
        .load_valid(load_valid), .load_address(load_address), .load_data(load_data),
        .busy(busy), .ready(ready), .trigger_error(trigger_error), .load_error(load_error),
        .segment_enable_i(sequencer_enable_i), .segment_enable_q(sequencer_enable_q),
        .weight(sequencer_weight), .amplitude_i(sequencer_amplitude_i),
        .amplitude_q(sequencer_amplitude_q), .polarity_i(sequencer_polarity_i),
        .polarity_q(sequencer_polarity_q), .lo_enable(sequencer_lo_enable),
        .power_down(sequencer_power_down)
    );

    assign segment_enable_i = static_mode ? static_enable_i : sequencer_enable_i;
    assign segment_enable_q = static_mode ? static_enable_q : sequencer_enable_q;
    assign weight = static_mode ? static_weight : sequencer_weight;
    assign amplitude_i = static_mode ? static_amplitude : sequencer_amplitude_i;
    assign amplitude_q = static_mode ? static_amplitude : sequencer_amplitude_q;
    assign polarity_i = static_mode ? static_polarity_i : sequencer_polarity_i;
    assign polarity_q = static_mode ? static_polarity_q : sequencer_polarity_q;
    assign lo_enable = static_mode ? static_lo_enable : sequencer_lo_enable;
    assign power_down = static_mode ? static_power_down : sequencer_power_down;

    cruxpulse_model model (
        .vdd(vdd), .vss(vss), .lo_ip(lo_ip), .lo_in(lo_in), .lo_qp(lo_qp), .lo_qn(lo_qn),
        .rf_out(rf_out), .power_down(power_down), .lo_enable(lo_enable),
        .polarity_i(polarity_i), .polarity_q(polarity_q),
        .amplitude_i(amplitude_i), .amplitude_q(amplitude_q),
        .segment_enable_i(segment_enable_i), .segment_enable_q(segment_enable_q), .weight(weight)
    );

    // 1 GHz clock rising at 0.5 ns past each ns
    always #0.5 clock = ~clock;

    // Run settings
    string mode;
    string record_path;
    string weight_text;
    real   flo;
    int    weights [0:10];
    int    enables;
    int    amplitude;
    int    settle_count;
    int    stay_asleep;
    int    lo_enable_setting;
    int    fields;
    int    record;
    logic  planned = 1'b0;

    // Timeline in ns
    real   step;
    real   record_start;
    real   record_stop;
    real   release_time;
    real   window_i [0:1];
    real   window_q [0:1];
    real   swap_time;
    real   slowest_pole;
    int    trigger_cycle;
    int    trigger_accepted = 0;
    int    ready_at_trigger = 0;

    // Wait until a time in ns
    task automatic wait_until(input real time_ns);
        if ($realtime < time_ns) #(time_ns - $realtime);
    endtask

    // Write one word, sampled on the next rising edge
    task automatic write_word(input int cycle, input int address, input int data);
        wait_until(cycle);
        load_valid = 1'b1;
        load_address = address;
        load_data = data;
        wait_until(cycle + 1);
        load_valid = 1'b0;
    endtask

    // Read the run settings
    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: give +mode=pulse or +mode=static");
        if (mode != "pulse" && mode != "static") $fatal(1, "model_tb: unknown mode %s", mode);
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_tb: give +record=PATH");
        if (!$value$plusargs("flo=%f", flo)) $fatal(1, "model_tb: give +flo=HZ");
        if (flo < 1e9 || flo > 20e9) $fatal(1, "model_tb: flo %g Hz is out of range", flo);
        if (!$value$plusargs("amplitude=%d", amplitude)) amplitude = 63;
        if (amplitude < 0 || amplitude > 63) $fatal(1, "model_tb: amplitude %0d is not a 6-bit code", amplitude);
        if (!$value$plusargs("power_down=%d", stay_asleep)) stay_asleep = 0;
        if (!$value$plusargs("lo_enable=%d", lo_enable_setting)) lo_enable_setting = 1;
        if (mode == "pulse") begin
            if (!$value$plusargs("weights=%s", weight_text)) $fatal(1, "model_tb: give +weights=W0,...,W10");
            fields = $sscanf(weight_text, "%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d", weights[0], weights[1],
                             weights[2], weights[3], weights[4], weights[5], weights[6], weights[7],
                             weights[8], weights[9], weights[10]);
            if (fields != 11) $fatal(1, "model_tb: +weights needs 11 values, read %0d", fields);
            for (int k = 0; k < 11; k++)
                if (weights[k] < 0 || weights[k] > 63) $fatal(1, "model_tb: weight %0d is not a 6-bit value", weights[k]);
            if (!$value$plusargs("enables=%d", enables)) $fatal(1, "model_tb: give +enables=WORD11");
            if (enables < 0 || enables > 15) $fatal(1, "model_tb: enables word %0d is not 4 bits", enables);

            // Choose a settle count that covers the wake-up at the code
            if (!$value$plusargs("settle=%d", settle_count))
                settle_count = $rtoi($ceil(1e9 * (model.wake_figure(WAKE_DELAY, amplitude)
                                                  + 10.0 * model.wake_figure(WAKE_TAU, amplitude)) / 8.0));
            if (settle_count < 1) settle_count = 1;
            if (settle_count > 63) settle_count = 63;
        end

        // Plan the timeline
        // A pulse record starts 12 ns before the accepting edge, so that it
        // holds a leakage window before the first enable, and ends 11.5 ns
        // after the last disable, over 20 time constants of the baseband
        // filter. A static record reads the I path once the wake-up is within
        // exp(-12) of settled, and the Q path 20 filter time constants after
        // the swap.
        step = 1e9 / (SAMPLES_PER_PERIOD * flo);
        if (mode == "pulse") begin
            trigger_cycle = 11 + 8 * settle_count;
            if (trigger_cycle < 40) trigger_cycle = 40;
            record_start = trigger_cycle - 12;
            record_stop = trigger_cycle + 37;
        end else begin
            release_time = 2.0;
            window_i[0] = release_time + 1e9 * (model.wake_figure(WAKE_DELAY, amplitude)
                                                + 12.0 * model.wake_figure(WAKE_TAU, amplitude));
            window_i[1] = window_i[0] + 12e9 / flo;
            swap_time = window_i[1] + 0.5;
            slowest_pole = FILTER_POLE_Q;
            for (int k = 0; k < MIXER_POINTS; k++)
                if (model.tables[SWITCHING_POLE_Q + k] < slowest_pole) slowest_pole = model.tables[SWITCHING_POLE_Q + k];
            window_q[0] = swap_time + 20e9 / (2.0 * PI * slowest_pole);
            if (window_q[0] < swap_time + 5.0) window_q[0] = swap_time + 5.0;
            window_q[1] = window_q[0] + 12e9 / flo;
            record_start = 0.0;
            record_stop = window_q[1] + 0.5;
        end

        // Start the record on a sample
        record_start = $ceil(record_start / step) * step;

        // Open the record
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "model_tb: cannot write %s", record_path);
        $fwrite(record, "# rf_out of the real-number model, written by model/model_tb.sv\n");
        $fwrite(record, "# mode = %s\n", mode);
        $fwrite(record, "# corner = %s\n", CORNER);
        $fwrite(record, "# flo = %.9e\n", flo);
        $fwrite(record, "# step = %.9e\n", 1e-9 * step);
        $fwrite(record, "# amplitude = %0d\n", amplitude);
        $fwrite(record, "# record_start = %.9e\n", 1e-9 * record_start);
        $fwrite(record, "# record_stop = %.9e\n", 1e-9 * record_stop);
        if (mode == "pulse") begin
            $fwrite(record, "# weights = %s\n", weight_text);
            $fwrite(record, "# enables = %0d\n", enables);
            $fwrite(record, "# settle_count = %0d\n", settle_count);
            $fwrite(record, "# accepting_edge = %.9e\n", 1e-9 * (trigger_cycle + 0.5));
            $fwrite(record, "# leakage_window = %.9e %.9e\n", 1e-9 * record_start, 1e-9 * (trigger_cycle + 2));
        end else begin
            $fwrite(record, "# release = %.9e\n", 1e-9 * release_time);
            $fwrite(record, "# window_i = %.9e %.9e\n", 1e-9 * window_i[0], 1e-9 * window_i[1]);
            $fwrite(record, "# window_q = %.9e %.9e\n", 1e-9 * window_q[0], 1e-9 * window_q[1]);
        end
        planned = 1'b1;
    end

    // Supplies
    initial vdd = VDD;

    // Host sequence of the pulse mode
    // Inputs change on the falling clock edge, half a period from the
    // sampling edge, as the whole-circuit testbench's host does.
    initial begin
        wait (planned);
        if (mode == "pulse") begin
            wait_until(4);
            reset_n = 1'b1;

            // Set both amplitudes and the settle count while asleep
            write_word(6, AMPLITUDE_I_WORD, amplitude);
            write_word(7, AMPLITUDE_Q_WORD, amplitude);
            write_word(8, SETTLE_WORD, settle_count);

            // Wake, which starts the settle count
            wait_until(9);
            sleep = 1'b0;

            // Store the waveform and its enables as waveform 0
            for (int word = 0; word < 11; word++) write_word(10 + word, word, weights[word]);
            write_word(21, 11, enables);

            // Start the mixers switching
            write_word(22, CONTROL_WORD, 1);

            // Trigger once ready
            wait_until(trigger_cycle);
            ready_at_trigger = ready;
            trigger = 1'b1;
            select = 2'b00;
            wait_until(trigger_cycle + 1);
            trigger = 1'b0;

            // busy rises one edge after the trigger's sampling edge
            wait_until(trigger_cycle + 2);
            trigger_accepted = busy;
        end
    end

    // Direct drive of the static mode
    // The I path is on from the start and swaps to the Q path after its window.
    initial begin
        wait (planned);
        if (mode == "static") begin
            static_mode = 1'b1;
            static_weight = '1;
            static_amplitude = amplitude;
            static_enable_i = '1;
            static_lo_enable = lo_enable_setting != 0;
            wait_until(release_time);
            static_power_down = stay_asleep != 0;
            wait_until(swap_time);
            static_enable_i = '0;
            static_enable_q = '1;
        end
    end

    // Drive the LO and record rf_out on the sample grid
    // rf_out is read half a step after each LO sample, once the model has
    // settled on it, and is written with the sample's own time.
    initial begin : sampling
        int  samples;
        real sample_time;
        wait (planned);
        samples = 0;
        for (int n = 0; n * step <= record_stop; n++) begin
            sample_time = n * step;
            wait_until(sample_time);
            lo_ip = LO_AMPLITUDE * $sin(2.0 * PI * flo * 1e-9 * sample_time);
            lo_in = -lo_ip;
            lo_qp = LO_AMPLITUDE * $cos(2.0 * PI * flo * 1e-9 * sample_time);
            lo_qn = -lo_qp;
            #(0.5 * step);
            if (sample_time >= record_start) begin
                $fwrite(record, "%.9e %.9e\n", 1e-9 * sample_time, rf_out);
                samples++;
            end
        end

        // Close the record with the run's checks
        $fwrite(record, "# samples = %0d\n", samples);
        if (mode == "pulse") begin
            $fwrite(record, "# ready_at_trigger = %0d\n", ready_at_trigger);
            $fwrite(record, "# trigger_accepted = %0d\n", trigger_accepted);
            $fwrite(record, "# trigger_error = %0d\n", trigger_error);
            $fwrite(record, "# load_error = %0d\n", load_error);
        end
        $fwrite(record, "# unknown_inputs = %0d\n", model.unknown_inputs);
        $fwrite(record, "# complete = 1\n");
        $fclose(record);
        $display("model_tb: wrote %0d samples to %s", samples, record_path);
        $finish;
    end

endmodule
