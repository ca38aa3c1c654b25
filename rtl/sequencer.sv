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
    // At 1 GHz on the slow corner a register can drive about three gate
    // inputs ahead of a second gate or a multiplexer. Every copy is its own
    // kept register, because synthesis would otherwise merge the copies back
    // into one heavily loaded net.
    localparam int LANES = 12;
    localparam int SOURCE_GROUP = 4;
    localparam int WORD_GROUP = 2;
    localparam int WAVEFORM_COPIES = WORDS / WORD_GROUP;
    localparam int SELECT_GROUP = 3;
    localparam int LOW_COPIES = (2 * WORD_BITS + SELECT_GROUP - 1) / SELECT_GROUP;
    localparam int HIGH_COPIES = (WORD_BITS + SELECT_GROUP - 1) / SELECT_GROUP;
    localparam int PAIRS = LOW_COPIES + HIGH_COPIES;
    localparam int PAIR_GROUP = 3;
    localparam int HOLD_COPIES = (PAIRS + PAIR_GROUP - 1) / PAIR_GROUP;
    localparam int HOLD_BANK = 2;
    localparam int HOLD_BANKS = (HOLD_COPIES + HOLD_BANK - 1) / HOLD_BANK;
    localparam int READY_SOURCES = LANES + HOLD_BANKS;
    localparam int SOURCE_COPIES = (READY_SOURCES + SOURCE_GROUP - 1) / SOURCE_GROUP;
    localparam int RESTART_COPIES = 5 + SOURCE_COPIES + 1;
    localparam int SETTLE_RESTART = 5;
    localparam int SETTLING_RESTART = 5 + SOURCE_COPIES;
    localparam int FINISH_COPIES = 3;
    localparam int END_COPIES = 4;
    localparam int CLEAR_COPIES = 4 * WAVEFORMS;
    localparam int TRIGGER_USERS = LANES + 2 * HOLD_COPIES + 1;
    localparam int TRIGGER_COPIES = (TRIGGER_USERS + 3) / 4;
    localparam int VALID_USERS = SOURCE_COPIES + 2;
    localparam int VALID_COPIES = (VALID_USERS + 3) / 4;
    localparam int QUIET_COPIES = (READY_SOURCES + 3) / 4;
    localparam int SLEEP_USERS = SOURCE_COPIES + 2;
    localparam int SLEEP_COPIES = (SLEEP_USERS + 3) / 4;
    localparam int LOW_INPUTS = (LOW_COPIES + 1) / 2;
    localparam int HIGH_INPUTS = (HIGH_COPIES + 1) / 2;
    localparam int CLEAR_SOURCES = 8;
    localparam int AMPLITUDE_COPIES = (RESTART_COPIES + 2) / 3;

    // Status lanes
    // Lane 0 drives busy, ready, started and the refused trigger, lanes 1
    // to 6 the waveform write requests, lane 7 the shared write requests and
    // two restart copies, lanes 8 to 11 the other restart copies.
    localparam int RESTART_LANE_FIRST = 7;

    // Reset release groups of 11 registers, 12 where a pair of copies shares a group
    localparam int LEAF = 11;
    localparam int INPUT_REGISTERS = TRIGGER_COPIES + 1 + VALID_COPIES + QUIET_COPIES + SLEEP_COPIES
                                     + 2 * LOW_INPUTS + 2 * HIGH_INPUTS + 8 + WAVEFORMS
                                     + AMPLITUDE_COPIES;
    localparam int LEAF_INPUT = 0;
    localparam int LEAF_LANE = LEAF_INPUT + (INPUT_REGISTERS + LEAF - 1) / LEAF;
    localparam int LEAF_STATUS = LEAF_LANE + (3 * LANES + LEAF - 1) / LEAF;
    localparam int STATUS_REGISTERS = 11 + 2 * SOURCE_COPIES;
    localparam int LEAF_RESTART = LEAF_STATUS + (STATUS_REGISTERS + LEAF - 1) / LEAF;
    localparam int LEAF_HOLD = LEAF_RESTART + (RESTART_COPIES + LEAF) / LEAF;
    localparam int HOLD_REGISTERS = 2 * HOLD_COPIES + 2 * HOLD_BANKS;
    localparam int LEAF_SHARED = LEAF_HOLD + (HOLD_REGISTERS + LEAF - 1) / LEAF;
    localparam int LEAF_WORD = LEAF_SHARED + 3;
    localparam int WORD_LEAF = 10;
    localparam int LEAF_SEQUENCE = LEAF_WORD + (WORD_BITS + WORD_LEAF - 1) / WORD_LEAF;
    localparam int LEAF_COUNT = LEAF_SEQUENCE + 5;
    localparam int RESET_LEAVES = LEAF_COUNT + 6;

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
    // waveform word is written with zero on the second and third edges. The
    // write requests are set with it and fall one edge earlier. A
    // write sampled on the third edge, the first that the input registers
    // take, lands after them.
    logic [CLEAR_SOURCES-1:0] clear_source;
    logic [CLEAR_COPIES-1:0]  clearing;

    for (genvar copy = 0; copy < CLEAR_SOURCES; copy++) begin : clear_source_copy
        (* keep *) always_ff @(posedge clock or negedge reset_n)
            if (!reset_n) clear_source[copy] <= 1'b1;
            else          clear_source[copy] <= 1'b0;
    end

    for (genvar copy = 0; copy < CLEAR_COPIES; copy++) begin : clear_copy
        (* keep *) always_ff @(posedge clock or negedge reset_n)
            if (!reset_n) clearing[copy] <= 1'b1;
            else          clearing[copy] <= clear_source[0];
    end

    // Register the host inputs
    // Every input is registered once on its sampling edge, and the logic acts
    // on it one edge later. Each input register has copies for a few users
    // each, and the requests are decoded on the way in. A trigger sampled with
    // a write or with sleep is dropped there, and quiet holds that neither
    // sleep nor a write is sampled. The registers reset to an idle host, asleep and
    // writing nothing, so the logic first acts on the inputs sampled on the
    // third edge after reset_n rises.
    localparam int INPUT_TRIGGER = 0;
    localparam int INPUT_REFUSED = INPUT_TRIGGER + TRIGGER_COPIES;
    localparam int INPUT_VALID = INPUT_REFUSED + 1;
    localparam int INPUT_QUIET = INPUT_VALID + VALID_COPIES;
    localparam int INPUT_SLEEP = INPUT_QUIET + QUIET_COPIES;
    localparam int INPUT_LOW = INPUT_SLEEP + SLEEP_COPIES;
    localparam int INPUT_HIGH = INPUT_LOW + 2 * LOW_INPUTS;
    localparam int INPUT_WORD = INPUT_HIGH + 2 * HIGH_INPUTS;
    localparam int INPUT_WAVEFORM = INPUT_WORD + 8;
    localparam int INPUT_AMPLITUDE = INPUT_WAVEFORM + WAVEFORMS;

    logic [TRIGGER_COPIES-1:0]   trigger_in;
    logic                        trigger_dropped_in;
    logic [VALID_COPIES-1:0]     valid_in;
    logic [QUIET_COPIES-1:0]     quiet_in;
    logic [SLEEP_COPIES-1:0]     sleep_in;
    logic [LOW_INPUTS-1:0]       low_in_one;
    logic [LOW_INPUTS-1:0]       low_in_zero;
    logic [HIGH_INPUTS-1:0]      high_in_one;
    logic [HIGH_INPUTS-1:0]      high_in_zero;
    logic [3:0]                  word_low_in;
    logic [3:0]                  word_high_in;
    logic [WAVEFORMS-1:0]        waveform_in;
    logic [AMPLITUDE_COPIES-1:0] amplitude_in;

    for (genvar copy = 0; copy < TRIGGER_COPIES; copy++) begin : trigger_copy
        localparam int LEAF_N = LEAF_INPUT + (INPUT_TRIGGER + copy) / LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_N])
            if (!leaf_n[LEAF_N]) trigger_in[copy] <= 1'b0;
            else                 trigger_in[copy] <= trigger & ~load_valid & ~sleep;
    end

    always_ff @(posedge clock or negedge leaf_n[LEAF_INPUT + INPUT_REFUSED / LEAF])
        if (!leaf_n[LEAF_INPUT + INPUT_REFUSED / LEAF]) trigger_dropped_in <= 1'b0;
        else trigger_dropped_in <= trigger & (load_valid | sleep);

    for (genvar copy = 0; copy < QUIET_COPIES; copy++) begin : quiet_copy
        localparam int LEAF_N = LEAF_INPUT + (INPUT_QUIET + copy) / LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_N])
            if (!leaf_n[LEAF_N]) quiet_in[copy] <= 1'b0;
            else                 quiet_in[copy] <= ~sleep & ~load_valid;
    end

    for (genvar copy = 0; copy < VALID_COPIES; copy++) begin : valid_copy
        localparam int LEAF_N = LEAF_INPUT + (INPUT_VALID + copy) / LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_N])
            if (!leaf_n[LEAF_N]) valid_in[copy] <= 1'b0;
            else                 valid_in[copy] <= load_valid;
    end

    for (genvar copy = 0; copy < SLEEP_COPIES; copy++) begin : sleep_copy
        localparam int LEAF_N = LEAF_INPUT + (INPUT_SLEEP + copy) / LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_N])
            if (!leaf_n[LEAF_N]) sleep_in[copy] <= 1'b1;
            else                 sleep_in[copy] <= sleep;
    end

    for (genvar copy = 0; copy < LOW_INPUTS; copy++) begin : low_copy
        localparam int LEAF_N = LEAF_INPUT + (INPUT_LOW + 2 * copy) / LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_N])
            if (!leaf_n[LEAF_N]) begin
                low_in_one[copy] <= 1'b0;
                low_in_zero[copy] <= 1'b1;
            end else begin
                low_in_one[copy] <= select[0];
                low_in_zero[copy] <= ~select[0];
            end
    end

    for (genvar copy = 0; copy < HIGH_INPUTS; copy++) begin : high_copy
        localparam int LEAF_N = LEAF_INPUT + (INPUT_HIGH + 2 * copy) / LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_N])
            if (!leaf_n[LEAF_N]) begin
                high_in_one[copy] <= 1'b0;
                high_in_zero[copy] <= 1'b1;
            end else begin
                high_in_one[copy] <= select[1];
                high_in_zero[copy] <= ~select[1];
            end
    end

    // Predecode the word field in two halves
    for (genvar n = 0; n < 4; n++) begin : word_decode
        localparam int LEAF_N = LEAF_INPUT + (INPUT_WORD + 2 * n) / LEAF;

        always_ff @(posedge clock or negedge leaf_n[LEAF_N])
            if (!leaf_n[LEAF_N]) begin
                word_low_in[n] <= 1'b0;
                word_high_in[n] <= 1'b0;
            end else begin
                word_low_in[n] <= load_address[1:0] == n;
                word_high_in[n] <= load_address[3:2] == n;
            end
    end

    for (genvar w = 0; w < WAVEFORMS; w++) begin : waveform_decode
        localparam int LEAF_N = LEAF_INPUT + (INPUT_WAVEFORM + w) / LEAF;

        always_ff @(posedge clock or negedge leaf_n[LEAF_N])
            if (!leaf_n[LEAF_N]) waveform_in[w] <= 1'b0;
            else                 waveform_in[w] <= load_valid & (load_address[5:4] == w);
    end

    for (genvar copy = 0; copy < AMPLITUDE_COPIES; copy++) begin : amplitude_decode
        localparam int LEAF_N = LEAF_INPUT + (INPUT_AMPLITUDE + copy) / LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_N])
            if (!leaf_n[LEAF_N]) amplitude_in[copy] <= 1'b0;
            else                 amplitude_in[copy] <= load_valid & (load_address[3:1] == 3'b110);
    end

    // Users of the input copies
    // The trigger's users are the lanes, the hold and follow copies and started. The
    // users of load_valid are the landing copies, the shared requests and
    // the refused trigger, and those of sleep the settled copies, settling
    // and power_down. The quiet copies serve the ready copies of the lanes
    // and the banks.
    localparam int USER_HOLD = LANES;
    localparam int USER_STARTED = LANES + 2 * HOLD_COPIES;
    localparam int USER_SHARED = SOURCE_COPIES;
    localparam int SLEEP_OWN = SOURCE_COPIES;

    // Track settling and the landing writes
    // settled and landing feed the ready copies of the lanes and of the hold
    // banks, a few each. settled rises one cycle ahead of ready.
    logic [SOURCE_COPIES-1:0]  settled;
    logic [SOURCE_COPIES-1:0]  landing;
    logic [RESTART_COPIES-1:0] restart;
    logic                      settling;
    logic                      expire;

    for (genvar copy = 0; copy < SOURCE_COPIES; copy++) begin : source_copy
        localparam int REGISTER = 2 * copy;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS + REGISTER / LEAF])
            if (!leaf_n[LEAF_STATUS + REGISTER / LEAF]) landing[copy] <= 1'b0;
            else landing[copy] <= valid_in[copy / 4];

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS + (REGISTER + 1) / LEAF])
            if (!leaf_n[LEAF_STATUS + (REGISTER + 1) / LEAF]) settled[copy] <= 1'b0;
            else settled[copy] <= ~sleep_in[copy / 4] & ~restart[SETTLE_RESTART + copy]
                                  & (settled[copy] | (settling & expire));
    end

    // Decide on this cycle's trigger in every lane
    // A trigger is accepted while ready is high and busy is low, unless a
    // write or sleep is sampled on the same edge, which takes priority. Each lane keeps
    // its own copies of busy, ready and the last drain step, so that every
    // decision is two light gates from its registers.
    logic [SEGMENTS-1:0]    drain;
    logic [FINISH_COPIES-1:0] finish;
    logic [END_COPIES-1:0]  finish_end;
    logic [END_COPIES-1:0]  closing;
    logic [LANES-1:0]       busy_lane;
    logic [LANES-1:0]       ready_lane;
    logic [LANES-1:0]       ending_lane;

    for (genvar lane = 0; lane < LANES; lane++) begin : status_lane
        localparam int SOURCE = lane / SOURCE_GROUP;
        localparam int LEAF_BUSY = LEAF_LANE + lane / LEAF;
        localparam int LEAF_READY = LEAF_LANE + (LANES + lane) / LEAF;
        localparam int LEAF_ENDING = LEAF_LANE + (2 * LANES + lane) / LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_BUSY])
            if (!leaf_n[LEAF_BUSY]) busy_lane[lane] <= 1'b0;
            else busy_lane[lane] <= (trigger_in[lane / 4] & ready_lane[lane] & ~busy_lane[lane])
                                    | (busy_lane[lane] & ~ending_lane[lane]);

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_READY])
            if (!leaf_n[LEAF_READY]) ready_lane[lane] <= 1'b0;
            else ready_lane[lane] <= quiet_in[lane / 4] & settled[SOURCE] & ~landing[SOURCE];

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_ENDING])
            if (!leaf_n[LEAF_ENDING]) ending_lane[lane] <= 1'b0;
            else ending_lane[lane] <= closing[lane % END_COPIES] & ~finish_end[lane % END_COPIES];
    end

    assign busy = busy_lane[0];
    assign ready = ready_lane[0];

    // Start the pulse and flag refused triggers
    // A refused trigger sets trigger_error two edges after its sampling edge.
    logic started;
    logic refused_last;
    logic refused_older;

    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS + (2 * SOURCE_COPIES) / LEAF])
        if (!leaf_n[LEAF_STATUS + (2 * SOURCE_COPIES) / LEAF]) begin
            started <= 1'b0;
            refused_last <= 1'b0;
            refused_older <= 1'b0;
        end else begin
            started <= trigger_in[USER_STARTED / 4] & ready_lane[0] & ~busy_lane[0];
            refused_last <= trigger_dropped_in
                            | (trigger_in[USER_STARTED / 4] & (~ready_lane[0] | busy_lane[0]));
            refused_older <= refused_last;
        end

    // Follow the sleep request
    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS + (2 * SOURCE_COPIES + 3) / LEAF])
        if (!leaf_n[LEAF_STATUS + (2 * SOURCE_COPIES + 3) / LEAF]) power_down <= 1'b1;
        else power_down <= sleep_in[(SLEEP_OWN + 1) / 4];

    // Restart the settle count one cycle after its cause
    // Sleep and an accepted amplitude write restart the count. A write that
    // is refused because a pulse is playing must not, because a wake-up may
    // be counting then. The copies from SETTLE_RESTART on restart the settled
    // copies and settling, one each.
    for (genvar copy = 0; copy < RESTART_COPIES; copy++) begin : restart_copy
        localparam int LANE = RESTART_LANE_FIRST + (copy + 1) / 3;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_RESTART + copy / LEAF])
            if (!leaf_n[LEAF_RESTART + copy / LEAF]) restart[copy] <= 1'b0;
            else restart[copy] <= power_down
                                  | (amplitude_in[copy / 3]
                                     & ~busy_lane[LANE]);
    end

    always_ff @(posedge clock or negedge leaf_n[LEAF_RESTART + RESTART_COPIES / LEAF])
        if (!leaf_n[LEAF_RESTART + RESTART_COPIES / LEAF]) settling <= 1'b0;
        else settling <= ~sleep_in[SLEEP_OWN / 4] & (restart[SETTLING_RESTART] | (settling & ~expire));

    // Register the write requests
    // A write is refused while busy is high. The word field is decoded alone,
    // and the waveform field, load_valid and the refusal are taken together
    // per group of four words.
    logic [15:0]                word_select;
    logic [WAVEFORM_COPIES-1:0] waveform_write [WAVEFORMS];
    logic                       shared_write;
    logic                       load_refused;
    logic                       keep_flags;

    // Set the waveform requests while clearing
    // They are set by reset_n and fall on the second edge after its release,
    // so that the write enables, one edge later, clear the store on the
    // second and third edges with a single gate each.
    for (genvar n = 0; n < 16; n++) begin : word_request
        (* keep *) always_ff @(posedge clock or negedge reset_n)
            if (!reset_n) word_select[n] <= 1'b1;
            else word_select[n] <= clear_source[n / 5] | (word_low_in[n % 4] & word_high_in[n / 4]);
    end

    for (genvar w = 0; w < WAVEFORMS; w++) begin : waveform_request
        for (genvar copy = 0; copy < WAVEFORM_COPIES; copy++) begin : group
            localparam int LANE = 1 + (w * WAVEFORM_COPIES + copy) / 4;
            localparam int SOURCE = 4 + (w * WAVEFORM_COPIES + copy) / 6;

            (* keep *) always_ff @(posedge clock or negedge reset_n)
                if (!reset_n) waveform_write[w][copy] <= 1'b1;
                else waveform_write[w][copy] <= clear_source[SOURCE]
                                                | (waveform_in[w] & ~busy_lane[LANE]);
        end
    end

    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS + (2 * SOURCE_COPIES + 4) / LEAF])
        if (!leaf_n[LEAF_STATUS + (2 * SOURCE_COPIES + 4) / LEAF]) begin
            shared_write <= 1'b0;
            load_refused <= 1'b0;
        end else begin
            shared_write <= valid_in[USER_SHARED / 4] & ~busy_lane[RESTART_LANE_FIRST];
            load_refused <= valid_in[(USER_SHARED + 1) / 4] & busy_lane[RESTART_LANE_FIRST];
        end

    // Sample the write data
    // A settle count of 0 acts as 1, so the count is adjusted on its way in,
    // with the zero test split between the input register and the sample.
    logic [5:0] data_in;
    logic [5:0] settle_in;
    logic [1:0] settle_any_in;
    logic [5:0] data_sample [4];
    logic [5:0] settle_sample;

    always_ff @(posedge clock) begin
        data_in <= load_data;
        settle_in <= load_data;
        settle_any_in <= {|load_data[5:3], |load_data[2:1]};
        settle_sample <= {settle_in[5:1], settle_in[0] | ~|settle_any_in};
    end

    // Copy the sampled data per waveform
    for (genvar copy = 0; copy < 4; copy++) begin : sample_copy
        (* keep *) always_ff @(posedge clock) data_sample[copy] <= data_in;
    end

    // Enable the words that were not refused
    // Enable k is word k % 12 of waveform k / 12, and the last four are the
    // shared registers. Each enable has two copies, one per half word.
    logic [1:0] write_enable [ENABLES];

    for (genvar k = 0; k < WAVEFORMS * WORDS; k++) begin : waveform_enable
        for (genvar half = 0; half < 2; half++) begin : half_copy
            (* keep *) always_ff @(posedge clock)
                write_enable[k][half] <= word_select[k % WORDS]
                                         & waveform_write[k / WORDS][(k % WORDS) / WORD_GROUP];
        end
    end

    for (genvar k = WAVEFORMS * WORDS; k < ENABLES; k++) begin : shared_enable
        for (genvar half = 0; half < 2; half++) begin : half_copy
            (* keep *) always_ff @(posedge clock)
                write_enable[k][half] <= shared_write & word_select[k - WAVEFORMS * WORDS + WORDS];
        end
    end

    // Copy the write data per quarter waveform
    // Quarter q holds segments 3q to 3q + 2, and the last quarter also the
    // enables and polarities. The waveform copies carry zero while clearing.
    localparam int QUARTER = 3;

    logic [5:0] write_data [WAVEFORMS][4];
    logic [5:0] shared_data;
    logic [5:0] shared_settle;

    for (genvar w = 0; w < WAVEFORMS; w++) begin : data_copy
        for (genvar quarter = 0; quarter < 4; quarter++) begin : quarter_copy
            localparam int CLEAR = 4 * w + quarter;

            (* keep *) always_ff @(posedge clock)
                write_data[w][quarter] <= data_sample[w] & ~{6{clearing[CLEAR]}};
        end
    end

    always_ff @(posedge clock) begin
        shared_data <= data_sample[0];
        shared_settle <= settle_sample;
    end

    // Store the waveform words
    logic [WORD_BITS-1:0] store [WAVEFORMS];

    for (genvar w = 0; w < WAVEFORMS; w++) begin : waveform
        for (genvar n = 0; n < SEGMENTS; n++) begin : segment
            for (genvar b = 0; b < 6; b++) begin : bit_store
                always_ff @(posedge clock)
                    if (write_enable[w*WORDS + n][b / 3])
                        store[w][6*n + b] <= write_data[w][n / QUARTER][b];
            end
        end

        for (genvar b = 0; b < 4; b++) begin : flag_store
            always_ff @(posedge clock)
                if (write_enable[w*WORDS + 11][b / 2]) store[w][66 + b] <= write_data[w][3][b];
        end
    end

    // Store the shared registers
    logic [5:0] settle_count;

    for (genvar b = 0; b < 6; b++) begin : shared_bit
        always_ff @(posedge clock or negedge leaf_n[LEAF_SHARED])
            if (!leaf_n[LEAF_SHARED])                amplitude_i[b] <= 1'b0;
            else if (write_enable[AMPLITUDE_I][b / 3]) amplitude_i[b] <= shared_data[b];

        always_ff @(posedge clock or negedge leaf_n[LEAF_SHARED+1])
            if (!leaf_n[LEAF_SHARED+1])              amplitude_q[b] <= 1'b0;
            else if (write_enable[AMPLITUDE_Q][b / 3]) amplitude_q[b] <= shared_data[b];

        always_ff @(posedge clock or negedge leaf_n[LEAF_SHARED+2])
            if (!leaf_n[LEAF_SHARED+2])         settle_count[b] <= SETTLE_DEFAULT[b];
            else if (write_enable[SETTLE][b / 3]) settle_count[b] <= shared_settle[b];
    end

    always_ff @(posedge clock or negedge leaf_n[LEAF_SHARED])
        if (!leaf_n[LEAF_SHARED])            lo_enable <= 1'b0;
        else if (write_enable[CONTROL][0])   lo_enable <= shared_data[0];

    // Track the error flags
    // A clear lands with the control word, three edges after its write is
    // sampled, and must keep every refusal sampled on or after that edge. A
    // refused trigger is flagged two edges after it is sampled, so
    // refused_older holds one sampled on the clear's own edge. keep_flags is
    // low on the landing edge of a clear.
    always_ff @(posedge clock or negedge leaf_n[LEAF_STATUS + (2 * SOURCE_COPIES + 6) / LEAF])
        if (!leaf_n[LEAF_STATUS + (2 * SOURCE_COPIES + 6) / LEAF]) begin
            keep_flags <= 1'b1;
            trigger_error <= 1'b0;
            load_error <= 1'b0;
        end else begin
            keep_flags <= ~(shared_write & word_select[14] & data_sample[1][5]);
            trigger_error <= (trigger_error & keep_flags) | refused_last | refused_older;
            load_error <= (load_error & keep_flags) | load_refused;
        end

    // Hold the select while busy
    // Each hold copy is a copy of busy, and each follow copy its inverse,
    // with a ready and a last drain step per bank. While idle the select
    // copies follow the select input, and the accepting edge is the last one
    // that they follow. Both values of each select bit are kept, each in a
    // register loaded through one AND-OR gate from the other value or the
    // input of its own sense, so that the hold costs no multiplexer.
    logic [HOLD_COPIES-1:0] hold;
    logic [HOLD_COPIES-1:0] follow;
    logic [HOLD_BANKS-1:0]  ready_bank;
    logic [HOLD_BANKS-1:0]  ending_bank;
    logic [LOW_COPIES-1:0]  low_one;
    logic [LOW_COPIES-1:0]  low_zero;
    logic [HIGH_COPIES-1:0] high_one;
    logic [HIGH_COPIES-1:0] high_zero;

    for (genvar bank = 0; bank < HOLD_BANKS; bank++) begin : hold_bank
        localparam int SOURCE = (LANES + bank) / SOURCE_GROUP;
        localparam int LEAF_READY = LEAF_HOLD + (2 * HOLD_COPIES + bank) / LEAF;
        localparam int LEAF_ENDING = LEAF_HOLD + (2 * HOLD_COPIES + HOLD_BANKS + bank) / LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_READY])
            if (!leaf_n[LEAF_READY]) ready_bank[bank] <= 1'b0;
            else ready_bank[bank] <= quiet_in[(LANES + bank) / 4] & settled[SOURCE] & ~landing[SOURCE];

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_ENDING])
            if (!leaf_n[LEAF_ENDING]) ending_bank[bank] <= 1'b0;
            else ending_bank[bank] <= closing[(LANES + bank) % END_COPIES]
                                     & ~finish_end[(LANES + bank) % END_COPIES];
    end

    for (genvar copy = 0; copy < HOLD_COPIES; copy++) begin : hold_copy
        localparam int BANK = copy / HOLD_BANK;
        localparam int LEAF_N = LEAF_HOLD + 2 * copy / LEAF;
        localparam int LEAF_FOLLOW = LEAF_HOLD + (2 * copy + 1) / LEAF;

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_N])
            if (!leaf_n[LEAF_N]) hold[copy] <= 1'b0;
            else hold[copy] <= (trigger_in[(USER_HOLD + 2 * copy) / 4] & ready_bank[BANK] & ~hold[copy])
                               | (hold[copy] & ~ending_bank[BANK]);

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_FOLLOW])
            if (!leaf_n[LEAF_FOLLOW]) follow[copy] <= 1'b1;
            else follow[copy] <= ~((trigger_in[(USER_HOLD + 2 * copy + 1) / 4] & ready_bank[BANK]
                                    & follow[copy])
                                   | (~follow[copy] & ~ending_bank[BANK]));
    end

    for (genvar copy = 0; copy < LOW_COPIES; copy++) begin : select_low_copy
        localparam int HOLD = copy / PAIR_GROUP;

        (* keep *) always_ff @(posedge clock) begin
            low_one[copy] <= ~((follow[HOLD] & low_in_zero[copy / 2]) | (hold[HOLD] & low_zero[copy]));
            low_zero[copy] <= ~((follow[HOLD] & low_in_one[copy / 2]) | (hold[HOLD] & low_one[copy]));
        end
    end

    for (genvar copy = 0; copy < HIGH_COPIES; copy++) begin : select_high_copy
        localparam int HOLD = (LOW_COPIES + copy) / PAIR_GROUP;

        (* keep *) always_ff @(posedge clock) begin
            high_one[copy] <= ~((follow[HOLD] & high_in_zero[copy / 2]) | (hold[HOLD] & high_zero[copy]));
            high_zero[copy] <= ~((follow[HOLD] & high_in_one[copy / 2]) | (hold[HOLD] & high_one[copy]));
        end
    end

    // Delay the high select by one edge
    // Without it the output step would take the high bit of a newer select
    // than the low bit used by the first read step, and show a mix of two
    // waveforms for a cycle after the select changes while idle.
    logic [HIGH_COPIES-1:0] late_one;
    logic [HIGH_COPIES-1:0] late_zero;

    for (genvar copy = 0; copy < HIGH_COPIES; copy++) begin : select_high_late_copy
        (* keep *) always_ff @(posedge clock) begin
            late_one[copy] <= high_one[copy];
            late_zero[copy] <= high_zero[copy];
        end
    end

    // Read the store in two AND-OR steps
    // The reads run every cycle. Writes are refused while busy, so the words
    // stay fixed from the cycle after the accepting edge until the pulse ends.
    // The first step uses the low select and keeps each pair inverted, and the
    // output step the late high select, both sampled on the same edge. Only
    // the output step has a reset, released one edge after the other
    // registers.
    logic [WORD_BITS-1:0] pair_n [2];
    logic [WORD_BITS-1:0] word;

    for (genvar b = 0; b < WORD_BITS; b++) begin : word_bit
        localparam int LOW = b / SELECT_GROUP;
        localparam int HIGH_LOW = (WORD_BITS + b) / SELECT_GROUP;
        localparam int HIGH = b / SELECT_GROUP;

        always_ff @(posedge clock) begin
            pair_n[0][b] <= ~((low_zero[LOW] & store[0][b]) | (low_one[LOW] & store[1][b]));
            pair_n[1][b] <= ~((low_zero[HIGH_LOW] & store[2][b]) | (low_one[HIGH_LOW] & store[3][b]));
        end

        always_ff @(posedge clock or negedge leaf_n[LEAF_WORD + b / WORD_LEAF])
            if (!leaf_n[LEAF_WORD + b / WORD_LEAF]) word[b] <= 1'b0;
            else word[b] <= ~((late_zero[HIGH] & pair_n[0][b]) | (late_one[HIGH] & pair_n[1][b]));
    end

    assign weight = word[65:0];
    assign polarity_i = word[POLARITY_I];
    assign polarity_q = word[POLARITY_Q];

    // Launch the fill two cycles after acceptance
    logic launch;

    always_ff @(posedge clock or negedge leaf_n[LEAF_SEQUENCE+4])
        if (!leaf_n[LEAF_SEQUENCE+4]) launch <= 1'b0;
        else                          launch <= started;

    // Shift the fill up and the drain down
    // Both registers hold all ones for one cycle after drain[0] sets, and the
    // finish copies clear them on the next edge. For the last drain step of
    // the lanes and banks, closing repeats drain[1] and finish_end the finish
    // copies, one pair per group, so that each group has a gate of its own.
    logic [SEGMENTS-1:0] fill;
    logic [SEGMENTS-1:0] finish_fill;
    logic [SEGMENTS-1:0] finish_drain;

    for (genvar copy = 0; copy < FINISH_COPIES; copy++) begin : finish_copy
        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_SEQUENCE+4])
            if (!leaf_n[LEAF_SEQUENCE+4]) finish[copy] <= 1'b0;
            else                          finish[copy] <= drain[0] & ~finish[copy];
    end

    for (genvar copy = 0; copy < END_COPIES; copy++) begin : finish_end_copy
        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_SEQUENCE+4])
            if (!leaf_n[LEAF_SEQUENCE+4]) finish_end[copy] <= 1'b0;
            else                          finish_end[copy] <= drain[0] & ~finish_end[copy];

        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_COUNT+5])
            if (!leaf_n[LEAF_COUNT+5]) closing[copy] <= 1'b0;
            else                       closing[copy] <= drain[2] & ~finish_drain[1];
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
    // can share its edge with a settle count write. phase_start repeats
    // phase[0] for the step register.
    logic [2:1] restart_late;
    logic [1:0] take_target;
    logic [7:0] phase;
    logic [1:0] phase_start;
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
            restart_late <= {restart_late[1], restart[4]};
            phase <= restart[0] ? 8'b0000_0001 : {phase[6:0], phase[7]};
        end

    for (genvar copy = 0; copy < 2; copy++) begin : phase_copy
        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_COUNT+5])
            if (!leaf_n[LEAF_COUNT+5]) phase_start[copy] <= 1'b0;
            else                       phase_start[copy] <= restart[0] | phase[7];
    end

    // Take the target four cycles after the restart
    for (genvar copy = 0; copy < 2; copy++) begin : take_copy
        (* keep *) always_ff @(posedge clock or negedge leaf_n[LEAF_COUNT+5])
            if (!leaf_n[LEAF_COUNT+5]) take_target[copy] <= 1'b0;
            else                       take_target[copy] <= restart_late[2];
    end

    always_ff @(posedge clock or negedge leaf_n[LEAF_COUNT+1])
        if (!leaf_n[LEAF_COUNT+1]) begin
            carry <= '0;
            step <= '0;
        end else begin
            carry[1] <= count[0] & ~restart[3];
            for (int i = 2; i < 6; i++) carry[i] <= carry[i-1] & count[i-1] & ~restart[3];
            for (int i = 0; i < 6; i++)
                step[i] <= (i == 0 ? 1'b1 : carry[i]) & phase_start[i / 3]
                           & ~restart[i < 3 ? 4 : 6];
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

    always_ff @(posedge clock) target_next <= settle_count;

    for (genvar b = 0; b < 6; b++) begin : target_bit
        always_ff @(posedge clock or negedge leaf_n[LEAF_COUNT+4])
            if (!leaf_n[LEAF_COUNT+4])   target[b] <= SETTLE_DEFAULT[b];
            else if (take_target[b / 3]) target[b] <= target_next[b];
    end

endmodule
