// Real-number model of the analog macro

`timescale 1ns / 1fs

module cruxpulse_model (
    input  real         vdd,
    input  real         vss,
    input  real         lo_ip,
    input  real         lo_in,
    input  real         lo_qp,
    input  real         lo_qn,
    output real         rf_out,
    input  logic        power_down,
    input  logic        lo_enable,
    input  logic        polarity_i,
    input  logic        polarity_q,
    input  logic [5:0]  amplitude_i,
    input  logic [5:0]  amplitude_q,
    input  logic [10:0] segment_enable_i,
    input  logic [10:0] segment_enable_q,
    input  logic [65:0] weight
);

    // Take the parameters of one corner
    // The include is written into each run folder by scripts/model_run.py.
    `include "model_parameters.svh"

    localparam int  SEGMENTS = 11;
    localparam int  CODE_BITS = 3 + 2 * 6 + 8 * SEGMENTS;
    localparam real FULL_UNITS = 693.0;
    localparam real LOAD = 50.0;
    localparam real PI = 3.141592653589793;
    localparam real DEGREE = PI / 180.0;

    // Interpolate a table on its axis, held at both ends
    // Every table of the parameter file sits in one array, tables, because
    // Icarus passes no arrays to functions. Each table's name is the index of
    // its first entry there.
    function automatic real interpolate(input int axis, input int values, input int points, input real x);
        int  k;
        real fraction;
        k = 0;
        while (k < points - 2 && x > tables[axis + k + 1]) k++;
        fraction = (x - tables[axis + k]) / (tables[axis + k + 1] - tables[axis + k]);
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        return tables[values + k] + fraction * (tables[values + k + 1] - tables[values + k]);
    endfunction

    // Amplitude DAC transfer, linear from code 0
    function automatic real transfer(input int values, input int code);
        if (code <= tables[TRANSFER_CODES])
            return tables[values] * code / tables[TRANSFER_CODES];
        return interpolate(TRANSFER_CODES, values, TRANSFER_POINTS, code);
    endfunction

    // Wake-up figure at a code, linear in 1/code between the measured codes
    // The table reaches down to code 1, so no code lies below it, and code 0,
    // which never wakes a path, takes the code 1 figure.
    function automatic real wake_figure(input int values, input int code);
        int  k;
        real inverse;
        real low;
        real high;
        real fraction;
        real figure;
        inverse = 1.0 / (code < 1 ? 1 : code);
        k = 0;
        while (k < WAKE_POINTS - 2 && inverse > 1.0 / tables[WAKE_CODES + k + 1]) k++;
        low = 1.0 / tables[WAKE_CODES + k];
        high = 1.0 / tables[WAKE_CODES + k + 1];
        fraction = (inverse - low) / (high - low);
        if (fraction < 0.0) fraction = 0.0;
        figure = tables[values + k] + fraction * (tables[values + k + 1] - tables[values + k]);
        return figure > 0.0 ? figure : 0.0;
    endfunction

    // Units of the enabled segments
    function automatic int enabled_units(input logic [10:0] enable);
        int units;
        units = 0;
        for (int k = 0; k < SEGMENTS; k++)
            if (enable[k] === 1'b1) units += weight[6*k +: 6];
        return units;
    endfunction

    // Model state
    real  now;
    real  last_event = 0.0;
    real  elapsed;
    logic supplied;
    logic awake = 1'b0;
    real  release_time = 0.0;
    int   unknown_inputs = 0;
    logic [CODE_BITS-1:0] codes;
    logic [CODE_BITS-1:0] codes_seen = 'x;
    logic decode;
    logic unknown_codes = 1'b0;

    real  reference_i = 0.0;
    real  reference_q = 0.0;
    real  target_i = 0.0;
    real  target_q = 0.0;
    real  delay_i = 0.0;
    real  delay_q = 0.0;
    real  tau_i = 1e-9;
    real  tau_q = 1e-9;
    int   units_i = 0;
    int   units_q = 0;
    real  drive_i = 0.0;
    real  drive_q = 0.0;
    real  baseband_i = 0.0;
    real  baseband_q = 0.0;
    real  mixer_input_i;
    real  mixer_input_q;

    real  lo_i;
    real  lo_q;
    real  lo_last = 0.0;
    real  lo_time = 0.0;
    real  phase;
    real  crossing;
    real  last_crossing = 0.0;
    real  period = 0.0;
    int   crossings = 0;
    logic lo_running;
    real  frequency = 0.0;
    real  gain_i = 0.0;
    real  gain_q = 0.0;
    real  shift_i = 0.0;
    real  shift_q = 0.0;
    real  switching_pole_i = FILTER_POLE_I;
    real  switching_pole_q = FILTER_POLE_Q;
    real  pole_i = FILTER_POLE_I;
    real  pole_q = FILTER_POLE_Q;
    real  leakage_amplitude = 0.0;
    real  leakage_shift = 0.0;
    real  carrier;
    real  leakage;

    // Settle a reference toward its target after the dead time
    function automatic real settle(input real level, input real target, input real delay, input real tau);
        real start;
        start = release_time + delay > last_event ? release_time + delay : last_event;
        if (now <= start) return level;
        if (tau <= 0.0) return target;
        return target + (level - target) * $exp(-(now - start) / tau);
    endfunction

    // Evaluate on every input change
    // The inputs are taken as held since the last event, so each state is
    // first advanced to now with the old drive and then given the new one.
    always @(vdd, vss, lo_ip, lo_in, lo_qp, lo_qn, power_down, lo_enable, polarity_i, polarity_q,
             amplitude_i, amplitude_q, segment_enable_i, segment_enable_q, weight) begin
        now = 1e-9 * $realtime;
        elapsed = now - last_event;

        // Advance the references
        if (awake) begin
            reference_i = settle(reference_i, target_i, delay_i, tau_i);
            reference_q = settle(reference_q, target_q, delay_q, tau_q);
        end

        // Advance the baseband filters with the poles of the last interval
        baseband_i = drive_i + (baseband_i - drive_i) * $exp(-2.0 * PI * pole_i * elapsed);
        baseband_q = drive_q + (baseband_q - drive_q) * $exp(-2.0 * PI * pole_q * elapsed);
        last_event = now;

        // Follow the power state
        // An unknown power_down counts as asleep.
        supplied = vdd - vss > 0.5 * VDD;
        if (!awake && supplied && power_down === 1'b0) release_time = now;
        awake = supplied && power_down === 1'b0;
        if (!awake) begin
            reference_i = 0.0;
            reference_q = 0.0;
        end

        // Decode the logic inputs only when they change
        // Icarus spends far longer on the table look-ups than on the LO
        // arithmetic, and the LO changes on every sample. The inputs are
        // gathered into codes before $isunknown, because Icarus 13 reports an
        // inline concatenation of three known parts, one of 66 bits, as unknown.
        codes = {lo_enable, polarity_i, polarity_q, amplitude_i, amplitude_q, segment_enable_i, segment_enable_q, weight};
        decode = codes !== codes_seen;
        codes_seen = codes;
        if (decode) unknown_codes = $isunknown(codes);
        if (awake && unknown_codes) unknown_inputs++;

        // Look up the amplitude DAC and wake-up figures at the present codes
        if (decode) begin
            target_i = transfer(TRANSFER_I, amplitude_i);
            target_q = transfer(TRANSFER_Q, amplitude_q);
            delay_i = wake_figure(WAKE_DELAY, amplitude_i);
            delay_q = wake_figure(WAKE_DELAY, amplitude_q);
            tau_i = wake_figure(WAKE_TAU, amplitude_i);
            tau_q = wake_figure(WAKE_TAU, amplitude_q);
        end

        // Sum the weighted segments
        // The unit is scaled so that every weight 63 on every segment gives
        // the measured full scale.
        if (decode) begin
            units_i = enabled_units(segment_enable_i);
            units_q = enabled_units(segment_enable_q);
        end
        drive_i = reference_i * FULL_SCALE_I / (FULL_UNITS * UNIT_I) * units_i * UNIT_I;
        drive_q = reference_q * FULL_SCALE_Q / (FULL_UNITS * UNIT_Q) * units_q * UNIT_Q;

        // Apply the polarity switches after the filters
        mixer_input_i = polarity_i === 1'b1 ? -baseband_i : baseband_i;
        mixer_input_q = polarity_q === 1'b1 ? -baseband_q : baseband_q;

        // Take the LO phase from the differential pairs
        // With the test set's quadrature, lo_i is sin(phase) and lo_q is
        // cos(phase), so phase is that of lo_ip - lo_in.
        lo_i = lo_ip - lo_in;
        lo_q = lo_qp - lo_qn;
        phase = $atan2(lo_i, lo_q);

        // Time the LO period between rising crossings of lo_i
        if (lo_i != lo_last) begin
            if (lo_last < 0.0 && lo_i >= 0.0) begin
                crossing = lo_time + (now - lo_time) * lo_last / (lo_last - lo_i);
                if (crossings > 0) period = crossing - last_crossing;
                last_crossing = crossing;
                crossings++;

                // Look up the mixers, transformer and leakage at the LO frequency
                if (crossings >= 2) begin
                    frequency = 1.0 / period;
                    gain_i = LOAD * interpolate(TRANSFORMER_FREQUENCIES, TRANSFORMER_GAIN, TRANSFORMER_POINTS, frequency)
                             * interpolate(MIXER_FREQUENCIES, MIXER_GAIN_I, MIXER_POINTS, frequency);
                    gain_q = LOAD * interpolate(TRANSFORMER_FREQUENCIES, TRANSFORMER_GAIN, TRANSFORMER_POINTS, frequency)
                             * interpolate(MIXER_FREQUENCIES, MIXER_GAIN_Q, MIXER_POINTS, frequency);
                    shift_i = DEGREE * (interpolate(MIXER_FREQUENCIES, MIXER_PHASE_I_DEG, MIXER_POINTS, frequency)
                              + interpolate(TRANSFORMER_FREQUENCIES, TRANSFORMER_PHASE_DEG, TRANSFORMER_POINTS, frequency));
                    shift_q = DEGREE * (interpolate(MIXER_FREQUENCIES, MIXER_PHASE_Q_DEG, MIXER_POINTS, frequency)
                              + interpolate(TRANSFORMER_FREQUENCIES, TRANSFORMER_PHASE_DEG, TRANSFORMER_POINTS, frequency));
                    switching_pole_i = interpolate(MIXER_FREQUENCIES, SWITCHING_POLE_I, MIXER_POINTS, frequency);
                    switching_pole_q = interpolate(MIXER_FREQUENCIES, SWITCHING_POLE_Q, MIXER_POINTS, frequency);
                    leakage_amplitude = interpolate(MIXER_FREQUENCIES, LEAKAGE, MIXER_POINTS, frequency);
                    leakage_shift = DEGREE * interpolate(MIXER_FREQUENCIES, LEAKAGE_PHASE_DEG, MIXER_POINTS, frequency);
                end
            end
            lo_last = lo_i;
            lo_time = now;
        end
        lo_running = crossings >= 2 && now - last_crossing < 1.5 * period;

        // Sum both paths and the leakage into 50 ohm
        // lo_enable low parks every mixer switch on, which passes no carrier.
        if (lo_enable === 1'b1 && lo_running) begin
            carrier = gain_i * mixer_input_i * $sin(phase + shift_i) + gain_q * mixer_input_q * $sin(phase + shift_q);
            leakage = awake ? leakage_amplitude * $sin(phase + leakage_shift) : 0.0;
        end else begin
            carrier = 0.0;
            leakage = 0.0;
        end
        rf_out = vss + carrier + leakage;

        // Take the baseband pole for the next interval
        // A switching mixer presents a higher input resistance than a parked one, whose
        // switches are all on, so the pole with the LO running is the lower one.
        pole_i = lo_enable === 1'b1 && lo_running ? switching_pole_i : FILTER_POLE_I;
        pole_q = lo_enable === 1'b1 && lo_running ? switching_pole_q : FILTER_POLE_Q;
    end

endmodule
