// Cycle reference of the sequencer

// Store layout, as on the word outputs
// Weight k is bits 6k+5 to 6k, then enable_i, enable_q, polarity_i and polarity_q.
localparam int REFERENCE_WORD_BITS = 70;
localparam int REFERENCE_ENABLE_I = 66;
localparam int REFERENCE_ENABLE_Q = 67;
localparam int REFERENCE_POLARITY_I = 68;
localparam int REFERENCE_POLARITY_Q = 69;
localparam int REFERENCE_NEVER = 32'h7fff_ffff;

// Expected outputs after the last rising edge
bit          expected_busy;
bit          expected_ready;
bit          expected_trigger_error;
bit          expected_load_error;
bit          expected_power_down;
bit   [10:0] expected_enable_i;
bit   [10:0] expected_enable_q;
logic [REFERENCE_WORD_BITS-1:0] expected_word;
bit   [5:0]  expected_amplitude_i;
bit   [5:0]  expected_amplitude_q;
bit          expected_lo_enable;

// Reference state
logic [REFERENCE_WORD_BITS-1:0] reference_store [4];
logic [REFERENCE_WORD_BITS-1:0] pulse_word;
logic [REFERENCE_WORD_BITS-1:0] word_pipe [2];
logic [1:0]  held_select;
bit          pulse_active;
int          pulse_start;
bit          land_valid [2];
logic [5:0]  land_address [2];
logic [5:0]  land_data [2];
bit          refused_trigger_history [2];
bit          write_refused_last;
bit          write_last;
int          settle_value;
int          settle_end;
int          release_edges;

// Host inputs as the input registers hold them
bit          held_trigger;
logic [1:0]  held_input_select;
bit          held_sleep;
bit          held_load_valid;
logic [5:0]  held_load_address;
logic [5:0]  held_load_data;

// Events seen, for the random runs' coverage
int          seen_accepted = 0;
int          seen_refused_trigger = 0;
int          seen_refused_write = 0;
int          seen_clear = 0;
int          seen_wake = 0;
int          seen_amplitude = 0;

// Enables after edge j of a pulse
function automatic bit [10:0] staircase(input int j);
    int count;

    if (j < 3)       count = 0;
    else if (j < 14) count = j - 2;
    else if (j < 25) count = 24 - j;
    else             count = 0;
    return 11'((1 << count) - 1);
endfunction

// Sum the programmed weights of the enabled segments
function automatic int staircase_units(input logic [REFERENCE_WORD_BITS-1:0] word, input bit [10:0] enable);
    int units = 0;

    for (int k = 0; k < 11; k++)
        if (enable[k]) units += word[6*k +: 6];
    return units;
endfunction

// Return to the state after reset
task reference_reset;
    expected_busy = 1'b0;
    expected_ready = 1'b0;
    expected_trigger_error = 1'b0;
    expected_load_error = 1'b0;
    expected_power_down = 1'b1;
    expected_enable_i = '0;
    expected_enable_q = '0;
    expected_word = '0;
    expected_amplitude_i = '0;
    expected_amplitude_q = '0;
    expected_lo_enable = 1'b0;
    for (int w = 0; w < 4; w++) reference_store[w] = '0;
    pulse_word = '0;
    word_pipe[0] = '0;
    word_pipe[1] = '0;
    pulse_active = 1'b0;
    land_valid[0] = 1'b0;
    land_valid[1] = 1'b0;
    refused_trigger_history[0] = 1'b0;
    refused_trigger_history[1] = 1'b0;
    write_refused_last = 1'b0;
    write_last = 1'b0;
    settle_value = 20;
    settle_end = REFERENCE_NEVER;
endtask

// Hold the input registers at their reset values, an idle host asleep
task reference_hold_idle;
    held_trigger = 1'b0;
    held_input_select = 2'b00;
    held_sleep = 1'b1;
    held_load_valid = 1'b0;
    held_load_address = '0;
    held_load_data = '0;
endtask

// Land one accepted write
task reference_land(input logic [5:0] address, input logic [5:0] data, output bit clear);
    int w;
    int n;

    w = address[5:4];
    n = address[3:0];
    clear = 1'b0;
    if (n <= 10)      reference_store[w][6*n +: 6] = data;
    else if (n == 11) reference_store[w][REFERENCE_WORD_BITS-1 -: 4] = data[3:0];
    else if (n == 12) expected_amplitude_i = data;
    else if (n == 13) expected_amplitude_q = data;
    else if (n == 14) begin
        expected_lo_enable = data[0];
        clear = data[5];
    end
endtask

// Advance the reference by one rising edge
// The inputs are sampled here, and the expected outputs hold until the
// next edge. The logic first acts on the third edge after reset_n rises.
// The reference tasks are static, because this Icarus crashes on the
// store's wide words inside an automatic task.
task reference_edge(input int edge_number);
    bit accept;
    bit refused_trigger;
    bit write_refused;
    bit write_accepted;
    bit clear;
    bit sleep_release;
    bit amplitude_cause;
    int j;
    bit          acted_trigger;
    logic [1:0]  acted_select;
    bit          acted_sleep;
    bit          acted_load_valid;
    logic [5:0]  acted_load_address;
    logic [5:0]  acted_load_data;

    if (!reset_n) begin
        reference_reset();
        release_edges = 0;
        reference_hold_idle();
        return;
    end
    if (release_edges < 3) release_edges++;
    if (release_edges < 3) return;

    // Act on the inputs registered on the edge before
    acted_trigger = held_trigger;
    acted_select = held_input_select;
    acted_sleep = held_sleep;
    acted_load_valid = held_load_valid;
    acted_load_address = held_load_address;
    acted_load_data = held_load_data;
    held_trigger = logic_tb.trigger;
    held_input_select = logic_tb.select;
    held_sleep = logic_tb.sleep;
    held_load_valid = logic_tb.load_valid;
    held_load_address = logic_tb.load_address;
    held_load_data = logic_tb.load_data;

    // Decide on the requests
    accept = acted_trigger && expected_ready && !expected_busy && !acted_load_valid && !acted_sleep;
    refused_trigger = acted_trigger && !accept;
    write_refused = acted_load_valid && expected_busy;
    write_accepted = acted_load_valid && !write_refused;
    if (!expected_busy) held_select = acted_select;

    // Land the writes sampled two edges ago
    clear = 1'b0;
    if (land_valid[1]) reference_land(land_address[1], land_data[1], clear);
    land_valid[1] = land_valid[0];
    land_address[1] = land_address[0];
    land_data[1] = land_data[0];
    land_valid[0] = write_accepted;
    land_address[0] = acted_load_address;
    land_data[0] = acted_load_data;

    // Count the events
    seen_accepted += accept;
    seen_refused_trigger += refused_trigger;
    seen_refused_write += write_refused;
    seen_clear += clear;

    // Keep the flags of requests sampled on the clear's edge or later
    expected_trigger_error = (expected_trigger_error && !clear)
                             || refused_trigger_history[0] || refused_trigger_history[1];
    expected_load_error = (expected_load_error && !clear) || write_refused_last;
    refused_trigger_history[1] = refused_trigger_history[0];
    refused_trigger_history[0] = refused_trigger;
    write_refused_last = write_refused;

    // Count the settle time from the latest cause
    // A settle count sampled on the cause's own edge applies to it.
    if (write_accepted && acted_load_address[3:0] == 4'd15) settle_value = acted_load_data;
    sleep_release = !acted_sleep && expected_power_down;
    amplitude_cause = write_accepted && (acted_load_address[3:0] == 4'd12 || acted_load_address[3:0] == 4'd13);
    seen_wake += sleep_release;
    seen_amplitude += amplitude_cause;
    if (sleep_release || amplitude_cause) settle_end = edge_number + 8 * (settle_value == 0 ? 1 : settle_value);
    expected_ready = !acted_sleep && !acted_load_valid && !write_last && edge_number >= settle_end;
    write_last = acted_load_valid;
    expected_power_down = acted_sleep;

    // Play the staircase
    if (accept) begin
        pulse_active = 1'b1;
        pulse_start = edge_number;
        pulse_word = reference_store[acted_select];
    end
    j = edge_number - pulse_start;
    expected_busy = pulse_active && j < 24;
    expected_enable_i = pulse_active ? staircase(j) & {11{pulse_word[REFERENCE_ENABLE_I]}} : '0;
    expected_enable_q = pulse_active ? staircase(j) & {11{pulse_word[REFERENCE_ENABLE_Q]}} : '0;
    if (j >= 24) pulse_active = 1'b0;

    // Show the words of the select acted on two edges ago
    expected_word = word_pipe[1];
    word_pipe[1] = word_pipe[0];
    word_pipe[0] = reference_store[held_select];
endtask
