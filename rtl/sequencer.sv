// Pulse sequencer

module sequencer (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        trigger,
    input  logic [1:0]  select,
    input  logic        sleep,
    input  logic        load_valid,
    input  logic [5:0]  load_address,
    input  logic [5:0]  load_data,
    output logic        busy,
    output logic        ready,
    output logic        trigger_error,
    output logic        load_error,
    output logic [10:0] segment_enable_i,
    output logic [10:0] segment_enable_q,
    output logic [65:0] weight,
    output logic [5:0]  amplitude_i,
    output logic [5:0]  amplitude_q,
    output logic        polarity_i,
    output logic        polarity_q,
    output logic        lo_enable,
    output logic        power_down
);

    localparam int SEGMENTS = 11;
    localparam int WAVEFORMS = 4;
    localparam int WORDS = 12;
    localparam int WORD_BITS = 70;
    localparam logic [5:0] SETTLE_DEFAULT = 6'd20;

    // Word bits above the weights
    localparam int ENABLE_I = 66;
    localparam int ENABLE_Q = 67;
    localparam int POLARITY_I = 68;
    localparam int POLARITY_Q = 69;

    // Shared register enables
    localparam int ENABLES = WAVEFORMS * WORDS + 4;
    localparam int AMPLITUDE_I = WAVEFORMS * WORDS;
    localparam int AMPLITUDE_Q = AMPLITUDE_I + 1;
    localparam int CONTROL = AMPLITUDE_I + 2;
    localparam int SETTLE = AMPLITUDE_I + 3;

    // Copies that keep fan-out light
    // Every copied register is its own kept block, because synthesis would
    // otherwise merge the copies back into one heavily loaded net.
    localparam int REFUSE_GROUP = 8;
    localparam int REFUSE_COPIES = (ENABLES + REFUSE_GROUP - 1) / REFUSE_GROUP;
    localparam int WORD_GROUP = 4;
    localparam int WAVEFORM_COPIES = WORDS / WORD_GROUP;
    localparam int SELECT_GROUP = 4;
    localparam int LOW_COPIES = (2 * WORD_BITS + SELECT_GROUP - 1) / SELECT_GROUP;
    localparam int HIGH_COPIES = (WORD_BITS + SELECT_GROUP - 1) / SELECT_GROUP;
    localparam int HOLD_GROUP = 4;
    localparam int HOLD_COPIES = (LOW_COPIES + HIGH_COPIES + HOLD_GROUP - 1) / HOLD_GROUP;
    localparam int HOLD_BANK = 5;
    localparam int HOLD_BANKS = (HOLD_COPIES + HOLD_BANK - 1) / HOLD_BANK;
    localparam int RESTART_COPIES = 5;
    localparam int FINISH_COPIES = 3;

    // Reset release groups of at most 11 registers
    localparam int WORD_LEAF = 10;
    localparam int HOLD_LEAF = 7;
    localparam int LEAF_STATUS = 0;
    localparam int LEAF_REFUSE = LEAF_STATUS + 3;
    localparam int LEAF_REQUEST = LEAF_REFUSE + 1;
    localparam int LEAF_WAVEFORM = LEAF_REQUEST + 2;
    localparam int LEAF_SHARED = LEAF_WAVEFORM + 2;
    localparam int LEAF_HOLD = LEAF_SHARED + 3;
    localparam int LEAF_WORD = LEAF_HOLD + 2;
    localparam int LEAF_SEQUENCE = LEAF_WORD + (WORD_BITS + WORD_LEAF - 1) / WORD_LEAF;
    localparam int LEAF_COUNT = LEAF_SEQUENCE + 4;
    localparam int RESET_LEAVES = LEAF_COUNT + 5;
    localparam int CLEAR_GROUP = 8;
    localparam int CLEAR_ENABLE_COPIES = WAVEFORMS * WORDS / CLEAR_GROUP;
    localparam int CLEAR_COPIES = CLEAR_ENABLE_COPIES + 2 * WAVEFORMS;

    // Synchronise reset release
    // The second stage of the two-flop synchroniser is repeated as one release
    // register per group, so that recovery is met at 1 GHz before any
    // buffering. Every copy samples the same first stage one cycle after it,
    // as a single second stage would. Assertion stays asynchronous. The word
    // output register is released from a third stage, one edge later, because
    // the store is only cleared on the second and third edges after release.
    // After a reset pulse with no clock edge in it, an earlier release would
    // load the old words on the third edge.
    logic                    reset_first;
    logic                    reset_second;
    logic [RESET_LEAVES-1:0] leaf_n;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) reset_first <= 1'b0;
        else          reset_first <= 1'b1;

    (* keep *) always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) reset_second <= 1'b0;
        else          reset_second <= reset_first;

    for (genvar leaf = 0; leaf < RESET_LEAVES; leaf++) begin : reset_leaf
        localparam bit LATE = leaf >= LEAF_WORD && leaf < LEAF_SEQUENCE;

        (* keep *) always_ff @(posedge clock or negedge reset_n)
            if (!reset_n) leaf_n[leaf] <= 1'b0;
            else          leaf_n[leaf] <= LATE ? reset_second : reset_first;
    end

    // Clear the store through its write path
    // The store, the write data and the read pipeline have no reset. clearing
    // is set by reset_n and falls two edges after its release, so that every
    // waveform word is written with zero on the second and third edges. A
    // write sampled on the third edge, the first that the logic acts on,
    // lands after them.
    logic                    clear_source;
    logic [CLEAR_COPIES-1:0] clearing;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) clear_source <= 1'b1;
        else          clear_source <= 1'b0;

    for (genvar copy = 0; copy < CLEAR_COPIES; copy++) begin : clear_copy
        (* keep *) always_ff @(posedge clock or negedge reset_n)
            if (!reset_n) clearing[copy] <= 1'b1;
            else          clearing[copy] <= clear_source;
    end

    // Decide on this cycle's trigger
    // busy_core and ready_core repeat the status outputs for the logic.
    logic                      busy_core;
    logic                      ready_core;
    logic                      settled;
    logic                      settling;
    logic                      expire;
    logic                      started;
    logic [SEGMENTS-1:0]       fill;
    logic [SEGMENTS-1:0]       drain;
    logic                      accept;
    logic                      amplitude_address;
    logic                      busy_next;
    logic                      ready_next;
    logic                      ready_bank_next;
    logic                      settle_restart;

    assign accept = trigger & ready_core & ~busy_core;
    assign amplitude_address = load_address[3:1] == 3'b110;
    assign busy_next = accept | (busy_core & ~drain[0]);

    // Restart the settle count one cycle after its cause
    // Sleep and an accepted amplitude write raise settle_restart, which clears
    // settled and starts settling. An amplitude write refused for a trigger on
    // the same edge is cancelled by started. The restart copies reload the
    // counter and skip both refusals, because a needless reload is harmless
    // while the count is unused.
    logic [RESTART_COPIES-1:0] restart;

    for (genvar copy = 0; copy < RESTART_COPIES; copy++) begin : restart_copy
        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS])
            if (!leaf_n[LEAF_STATUS]) restart[copy] <= 1'b0;
            else restart[copy] <= power_down | (load_valid & amplitude_address);
    end

    logic wake_cause;
    logic amplitude_cause;

    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS])
        if (!leaf_n[LEAF_STATUS]) begin
            wake_cause <= 1'b0;
            amplitude_cause <= 1'b0;
        end else begin
            wake_cause <= power_down;
            amplitude_cause <= load_valid & ~busy_core & amplitude_address;
        end

    assign settle_restart = (wake_cause | amplitude_cause) & ~started;

    // Hold ready low while a written word lands
    // A word lands two edges after it is sampled, so ready drops on the
    // sampling edge of every write and returns on the landing edge. The drop
    // follows writes of any word, refused or not, to keep the gate shallow.
    // settled rises one cycle ahead of ready. settled and landing are kept
    // twice, so that ready_next and ready_bank_next each drive only a few
    // registers.
    logic [1:0] settled_copy;
    logic [1:0] landing;

    assign settled = settled_copy[0];
    assign ready_next = ~sleep & settled_copy[0] & ~landing[0] & ~load_valid;
    assign ready_bank_next = ~sleep & settled_copy[1] & ~landing[1] & ~load_valid;

    for (genvar copy = 0; copy < 2; copy++) begin : ready_source
        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+1])
            if (!leaf_n[LEAF_STATUS+1]) begin
                landing[copy] <= 1'b0;
                settled_copy[copy] <= 1'b0;
            end else begin
                landing[copy] <= load_valid;
                settled_copy[copy] <= ~sleep & ~settle_restart
                                      & (settled | (settling & expire));
            end
    end

    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS])
        if (!leaf_n[LEAF_STATUS]) begin
            settling <= 1'b0;
            started <= 1'b0;
        end else begin
            settling <= ~sleep & (settle_restart | (settling & ~expire));
            started <= accept;
        end

    // Register busy and ready with their copies
    (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+1])
        if (!leaf_n[LEAF_STATUS+1]) busy <= 1'b0;
        else                        busy <= busy_next;

    (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+1])
        if (!leaf_n[LEAF_STATUS+1]) busy_core <= 1'b0;
        else                        busy_core <= busy_next;

    (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+1])
        if (!leaf_n[LEAF_STATUS+1]) ready <= 1'b0;
        else                        ready <= ready_next;

    (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+1])
        if (!leaf_n[LEAF_STATUS+1]) ready_core <= 1'b0;
        else                        ready_core <= ready_next;

    // Follow the sleep request
    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+1])
        if (!leaf_n[LEAF_STATUS+1]) power_down <= 1'b1;
        else                        power_down <= sleep;

    // Register the write requests and their refusal
    // The word field is decoded alone, and load_valid travels with the
    // waveform field, which is copied per group of four words. Each refusal
    // copy gates at most REFUSE_GROUP enables one cycle later.
    logic                       load_request;
    logic [15:0]                word_select;
    logic [WAVEFORM_COPIES-1:0] waveform_select [WAVEFORMS];
    logic [5:0]                 data_sample;
    logic [REFUSE_COPIES-1:0]   refuse;

    for (genvar n = 0; n < 16; n++) begin : word_request
        always_ff @(posedge clock or negedge leaf_n[LEAF_REQUEST + n / 8])
            if (!leaf_n[LEAF_REQUEST + n / 8]) word_select[n] <= 1'b0;
            else word_select[n] <= load_address[3:0] == n;
    end

    for (genvar w = 0; w < WAVEFORMS; w++) begin : waveform_copy
        for (genvar copy = 0; copy < WAVEFORM_COPIES; copy++) begin : group
            (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_WAVEFORM + w / 2])
                if (!leaf_n[LEAF_WAVEFORM + w / 2]) waveform_select[w][copy] <= 1'b0;
                else waveform_select[w][copy] <= load_valid & (load_address[5:4] == w);
        end
    end

    for (genvar copy = 0; copy < REFUSE_COPIES; copy++) begin : refuse_copy
        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_REFUSE])
            if (!leaf_n[LEAF_REFUSE]) refuse[copy] <= 1'b0;
            else                      refuse[copy] <= busy_core | accept;
    end

    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+2])
        if (!leaf_n[LEAF_STATUS+2]) load_request <= 1'b0;
        else                        load_request <= load_valid;

    always_ff @(posedge clock) data_sample <= load_data;

    // Enable the words that were not refused
    // Enable k is word k % 12 of waveform k / 12, and the last four are the
    // shared registers. The waveform words are also enabled while clearing.
    logic [ENABLES-1:0] write_enable;

    for (genvar k = 0; k < WAVEFORMS * WORDS; k++) begin : waveform_enable
        always_ff @(posedge clock)
            write_enable[k] <= clearing[k / CLEAR_GROUP]
                               | (word_select[k % WORDS]
                                  & waveform_select[k / WORDS][(k % WORDS) / WORD_GROUP]
                                  & ~refuse[k / REFUSE_GROUP]);
    end

    for (genvar k = WAVEFORMS * WORDS; k < ENABLES; k++) begin : shared_enable
        always_ff @(posedge clock)
            write_enable[k] <= load_request & word_select[k - WAVEFORMS * WORDS + WORDS]
                               & ~refuse[k / REFUSE_GROUP];
    end

    // Copy the write data per half waveform
    // The waveform copies carry zero while clearing.
    localparam int DATA_GROUP = WORDS / 2;

    logic [5:0] write_data [WAVEFORMS][2];
    logic [5:0] shared_data;

    for (genvar w = 0; w < WAVEFORMS; w++) begin : data_copy
        for (genvar half = 0; half < 2; half++) begin : half_copy
            localparam int CLEAR = CLEAR_ENABLE_COPIES + 2 * w + half;

            (* keep *) always_ff @(posedge clock)
                write_data[w][half] <= data_sample & ~{6{clearing[CLEAR]}};
        end
    end

    always_ff @(posedge clock) shared_data <= data_sample;

    // Store the waveform words
    logic [WORD_BITS-1:0] store [WAVEFORMS];

    for (genvar w = 0; w < WAVEFORMS; w++) begin : waveform
        for (genvar n = 0; n < SEGMENTS; n++) begin : segment
            always_ff @(posedge clock)
                if (write_enable[w*WORDS + n]) store[w][6*n +: 6] <= write_data[w][n / DATA_GROUP];
        end

        always_ff @(posedge clock)
            if (write_enable[w*WORDS + 11]) store[w][WORD_BITS-1 -: 4] <= write_data[w][1][3:0];
    end

    // Store the shared registers
    logic [5:0] settle_count;

    always_ff @(posedge clock or negedge leaf_n[LEAF_SHARED])
        if (!leaf_n[LEAF_SHARED]) begin
            amplitude_i <= '0;
            lo_enable <= 1'b0;
        end else begin
            if (write_enable[AMPLITUDE_I]) amplitude_i <= shared_data;
            if (write_enable[CONTROL])     lo_enable <= shared_data[0];
        end

    always_ff @(posedge clock or negedge leaf_n[LEAF_SHARED+1])
        if (!leaf_n[LEAF_SHARED+1])    amplitude_q <= '0;
        else if (write_enable[AMPLITUDE_Q]) amplitude_q <= shared_data;

    always_ff @(posedge clock or negedge leaf_n[LEAF_SHARED+2])
        if (!leaf_n[LEAF_SHARED+2])   settle_count <= SETTLE_DEFAULT;
        else if (write_enable[SETTLE]) settle_count <= shared_data;

    // Track the error flags
    // A refused write is flagged from its registered request one edge later.
    // A clear lands with the control word, two edges after its write is
    // sampled, and must keep every refusal sampled on or after that edge.
    // refused_recent holds a trigger refused on either of the two edges
    // before the landing edge for this.
    logic clear_errors;
    logic refused;
    logic refused_last;
    logic refused_recent;

    assign clear_errors = write_enable[CONTROL] & shared_data[5];
    assign refused = trigger & ~accept;

    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+2])
        if (!leaf_n[LEAF_STATUS+2]) begin
            refused_last <= 1'b0;
            refused_recent <= 1'b0;
        end else begin
            refused_last <= refused;
            refused_recent <= refused | refused_last;
        end

    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS])
        if (!leaf_n[LEAF_STATUS]) begin
            trigger_error <= 1'b0;
            load_error <= 1'b0;
        end else begin
            trigger_error <= (trigger_error & ~clear_errors) | refused_recent | refused;
            load_error <= (load_error & ~clear_errors)
                          | (load_request & refuse[CONTROL / REFUSE_GROUP]);
        end

    // Hold the select while busy
    // While idle the copies follow the select input, and the accepting edge
    // is the last one that they follow. Each hold copy is busy, and each bank
    // of hold copies takes busy from its own first copy and ready from its
    // own copy, so that every bank has its own gates.
    logic [HOLD_COPIES-1:0] hold;
    logic [HOLD_BANKS-1:0]  ready_bank;
    logic [LOW_COPIES-1:0]  select_low;
    logic [HIGH_COPIES-1:0] select_high;

    for (genvar bank = 0; bank < HOLD_BANKS; bank++) begin : ready_copy
        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+2])
            if (!leaf_n[LEAF_STATUS+2]) ready_bank[bank] <= 1'b0;
            else                        ready_bank[bank] <= ready_bank_next;
    end

    for (genvar copy = 0; copy < HOLD_COPIES; copy++) begin : hold_copy
        localparam int FIRST = copy / HOLD_BANK * HOLD_BANK;
        localparam int LEAF = LEAF_HOLD + copy / HOLD_LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF])
            if (!leaf_n[LEAF]) hold[copy] <= 1'b0;
            else hold[copy] <= (trigger & ready_bank[copy / HOLD_BANK] & ~hold[FIRST])
                               | (hold[FIRST] & ~drain[0]);
    end

    for (genvar copy = 0; copy < LOW_COPIES; copy++) begin : select_low_copy
        (* keep *) always_ff @(posedge clock)
            if (!hold[copy / HOLD_GROUP]) select_low[copy] <= select[0];
    end

    for (genvar copy = 0; copy < HIGH_COPIES; copy++) begin : select_high_copy
        (* keep *) always_ff @(posedge clock)
            if (!hold[(LOW_COPIES + copy) / HOLD_GROUP]) select_high[copy] <= select[1];
    end

    // Delay the high select by one edge
    // Without it the output step would take the high bit of a newer select
    // than the low bit used by the first read step, and show a mix of two
    // waveforms for a cycle after the select changes while idle.
    logic [HIGH_COPIES-1:0] select_high_late;

    for (genvar copy = 0; copy < HIGH_COPIES; copy++) begin : select_high_late_copy
        (* keep *) always_ff @(posedge clock) select_high_late[copy] <= select_high[copy];
    end

    // Read the store in two 2:1 steps
    // The reads run every cycle. Writes are refused while busy, so the words
    // stay fixed from the cycle after the accepting edge until the pulse ends.
    // The first step uses the low select and the output step the late high
    // select, both sampled on the same edge. Only the output step has a reset,
    // released one edge after the other registers.
    logic [WORD_BITS-1:0] pair [2];
    logic [WORD_BITS-1:0] word;

    for (genvar b = 0; b < WORD_BITS; b++) begin : word_bit
        always_ff @(posedge clock) begin
            pair[0][b] <= select_low[b / SELECT_GROUP] ? store[1][b] : store[0][b];
            pair[1][b] <= select_low[(WORD_BITS + b) / SELECT_GROUP] ? store[3][b] : store[2][b];
        end

        always_ff @(posedge clock or negedge leaf_n[LEAF_WORD + b / WORD_LEAF])
            if (!leaf_n[LEAF_WORD + b / WORD_LEAF]) word[b] <= 1'b0;
            else word[b] <= select_high_late[b / SELECT_GROUP] ? pair[1][b] : pair[0][b];
    end

    assign weight = word[65:0];
    assign polarity_i = word[POLARITY_I];
    assign polarity_q = word[POLARITY_Q];

    // Launch the fill two cycles after acceptance
    logic launch;

    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+1])
        if (!leaf_n[LEAF_STATUS+1]) launch <= 1'b0;
        else                        launch <= started;

    // Shift the fill up and the drain down
    // Both registers hold all ones for one cycle after drain[0] sets, and the
    // finish copies clear them on the next edge.
    logic [FINISH_COPIES-1:0] finish;
    logic [SEGMENTS-1:0]      finish_fill;
    logic [SEGMENTS-1:0]      finish_drain;

    for (genvar copy = 0; copy < FINISH_COPIES; copy++) begin : finish_copy
        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS+2])
            if (!leaf_n[LEAF_STATUS+2]) finish[copy] <= 1'b0;
            else                        finish[copy] <= drain[0] & ~finish[copy];
    end

    always_comb
        for (int k = 0; k < SEGMENTS; k++) begin
            finish_fill[k] = finish[k % FINISH_COPIES];
            finish_drain[k] = finish[(k + 1) % FINISH_COPIES];
        end

    always_ff @(posedge clock or negedge leaf_n[LEAF_SEQUENCE])
        if (!leaf_n[LEAF_SEQUENCE]) fill <= '0;
        else fill <= {fill[SEGMENTS-2:0], launch | fill[0]} & ~finish_fill;

    always_ff @(posedge clock or negedge leaf_n[LEAF_SEQUENCE+1])
        if (!leaf_n[LEAF_SEQUENCE+1]) drain <= '0;
        else drain <= {fill[SEGMENTS-1], drain[SEGMENTS-1:1]} & ~finish_drain;

    // Retime the enables per path
    always_ff @(posedge clock or negedge leaf_n[LEAF_SEQUENCE+2])
        if (!leaf_n[LEAF_SEQUENCE+2]) segment_enable_i <= '0;
        else segment_enable_i <= fill & ~drain & {SEGMENTS{word[ENABLE_I]}};

    always_ff @(posedge clock or negedge leaf_n[LEAF_SEQUENCE+3])
        if (!leaf_n[LEAF_SEQUENCE+3]) segment_enable_q <= '0;
        else segment_enable_q <= fill & ~drain & {SEGMENTS{word[ENABLE_Q]}};

    // Count the settle time
    // The prescaler is a one-hot ring and the counter counts up from 0 to the
    // target, one step every eight cycles. Every stage is registered, because
    // each has spare cycles before use. The first step lands three cycles
    // after the restart, so that the count equals the number of whole periods
    // at each compare. The target is taken four cycles after the restart, one
    // cycle before the first compare, so that a settle count sampled on the
    // edge of its cause or before still applies. Only the release of sleep
    // can share its edge with a settle count write.
    logic [3:1] restart_late;
    logic [7:0] phase;
    logic [5:0] count;
    logic [5:0] step;
    logic [5:0] toggle;
    logic [5:1] carry;
    logic [5:0] target_next;
    logic [5:0] target;
    logic       match_low;
    logic       match_high;

    always_ff @(posedge clock or negedge leaf_n[LEAF_COUNT])
        if (!leaf_n[LEAF_COUNT]) begin
            restart_late <= '0;
            phase <= '0;
        end else begin
            restart_late <= {restart_late[2:1], restart[4]};
            phase <= restart[0] ? 8'b0000_0001 : {phase[6:0], phase[7]};
        end

    always_ff @(posedge clock or negedge leaf_n[LEAF_COUNT+1])
        if (!leaf_n[LEAF_COUNT+1]) begin
            carry <= '0;
            step <= '0;
        end else begin
            carry[1] <= count[0] & ~restart[3];
            for (int i = 2; i < 6; i++) carry[i] <= carry[i-1] & count[i-1] & ~restart[3];
            step <= {carry, 1'b1} & {6{phase[0] & ~restart[4]}};
        end

    always_ff @(posedge clock or negedge leaf_n[LEAF_COUNT+2])
        if (!leaf_n[LEAF_COUNT+2]) begin
            toggle <= '0;
            match_low <= 1'b0;
            match_high <= 1'b0;
            expire <= 1'b0;
        end else begin
            toggle <= step & ~{6{restart[2]}};
            match_low <= count[2:0] == target[2:0];
            match_high <= count[5:3] == target[5:3];
            expire <= phase[4] & match_low & match_high & ~restart[4];
        end

    always_ff @(posedge clock or negedge leaf_n[LEAF_COUNT+3])
        if (!leaf_n[LEAF_COUNT+3]) count <= '0;
        else count <= (count ^ toggle) & ~{6{restart[1]}};

    // Take a count of 0 as 1
    always_ff @(posedge clock)
        target_next <= {settle_count[5:1], settle_count[0] | ~|settle_count[5:1]};

    always_ff @(posedge clock or negedge leaf_n[LEAF_COUNT+4])
        if (!leaf_n[LEAF_COUNT+4]) target <= SETTLE_DEFAULT;
        else if (restart_late[3])  target <= target_next;

endmodule
