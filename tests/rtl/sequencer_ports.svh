// Sequencer ports and instance

// Drive the inputs, asleep and out of reset
logic        clock = 1'b0;
logic        reset_n = 1'b1;
logic        trigger = 1'b0;
logic [1:0]  select = 2'd0;
logic        sleep = 1'b1;
logic        load_valid = 1'b0;
logic [5:0]  load_address = 6'd0;
logic [5:0]  load_data = 6'd0;

// Observe the outputs
logic        busy;
logic        ready;
logic        trigger_error;
logic        load_error;
logic [10:0] segment_enable_i;
logic [10:0] segment_enable_q;
logic [65:0] weight;
logic [5:0]  amplitude_i;
logic [5:0]  amplitude_q;
logic        polarity_i;
logic        polarity_q;
logic        lo_enable;
logic        power_down;

// Gather the outputs in the wrapper's order
localparam int OUTPUT_BITS = 108;

logic [OUTPUT_BITS-1:0] outputs;

assign outputs = {power_down, lo_enable, polarity_q, polarity_i, amplitude_q, amplitude_i,
                  weight, segment_enable_q, segment_enable_i, load_error, trigger_error,
                  ready, busy};

// Expect power_down alone high after reset
localparam logic [OUTPUT_BITS-1:0] RESET_VALUE = {1'b1, {(OUTPUT_BITS - 1){1'b0}}};

// Instantiate the sequencer
sequencer dut (.*);
