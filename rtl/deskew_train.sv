// Deskew training
`timescale 1ns / 1ps

module deskew_train (
    input  logic         clk_word,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,
    input  logic [4:0]   deskew_limit,

    // Burst reader
    input  logic         burst_ready,
    input  logic         burst_done,
    input  logic [31:0]  first_rise,
    input  logic [31:0]  first_fall,
    input  logic [31:0]  last_rise,
    input  logic [31:0]  last_fall,
    output logic         burst_request,
    output logic [2:0]   burst_pattern,

    // Strobe phase codes
    output logic         load_deskew,
    output logic [2:0]   coarse_tap,
    output logic [39:0]  deskew_code,
    output logic [23:0]  phase_rise,
    output logic [23:0]  phase_fall,

    output logic [15:0]  deskew_flag,
    output logic         busy,
    output logic         done
);

    localparam logic [2:0] PATTERN_CLOCK    = 3'd2;
    localparam logic [2:0] PATTERN_TRAINING = 3'd7;
    localparam logic [2:0] PHASE_MIDDLE  = 3'd4;

    localparam logic [3:0] IDLE     = 4'd0;
    localparam logic [3:0] SET      = 4'd1;
    localparam logic [3:0] REQUEST  = 4'd2;
    localparam logic [3:0] LISTEN   = 4'd3;
    localparam logic [3:0] EVALUATE = 4'd4;
    localparam logic [3:0] CENTRE   = 4'd5;
    localparam logic [3:0] FINISH   = 4'd6;
    localparam logic [3:0] SETTLE   = 4'd8;

    // Searches: rising slicers at the two training taps, then falling slicers at both
    localparam logic [2:0] STEP_LAST   = 3'd5;

    // Extend the search range by the trim, four steps below code 0 and three above the limit
    localparam logic signed [6:0] POSITION_BOTTOM = -7'sd4;

    logic [3:0]  state;
    logic [2:0]  settle;
    logic        coarse;
    logic        coarse_top;
    logic [2:0]  tap_probe;
    logic [1:0]  search;
    logic [2:0]  step;
    logic [2:0]  tap;
    logic [2:0]  operating_tap;
    logic [2:0]  first_tap;
    logic [4:0]  code        [8];
    logic signed [6:0] position [8];
    logic signed [6:0] low      [8];
    logic signed [6:0] high     [8];
    logic signed [6:0] crossing [4][8];
    logic [3:0]  found       [8];
    logic [7:0]  bottom_value;
    logic [15:0] open_reach  [8];
    logic [15:0] close_reach [8];
    logic [15:0] clock_reach [8];
    logic [15:0] clock_bottom [8];
    logic [6:0]  bottom_match [16];
    logic [2:0]  trim_rise   [8];
    logic [2:0]  trim_fall   [8];
    logic [15:0] value;
    logic [15:0] flags;

    // Eye edge searches on the training sequence
    // Step 0 reads the first training tap at the top of the range and step 1 the second
    // training tap at the bottom, steps 2 to 5 find the edges listed at edge_which, and
    // steps 6 and 7 calibrate the trim step.
    localparam logic [1:0] SWEEP_BURSTS = 2'd2;
    localparam logic [1:0] EDGE_BURSTS  = 2'd3;

    logic              edge_phase;
    logic [2:0]        edge_index;
    logic [1:0]        edge_burst;
    logic [1:0]        edge_which;
    logic [6:0]        expected_state  [8];
    logic [15:0]       expected_bits   [8];
    logic [6:0]        match_now       [16];
    logic [6:0]        match_all       [16];
    logic [2:0]        alignment_top   [16];
    logic [2:0]        alignment_bottom [16];
    logic [15:0]       top_matched;
    logic [15:0]       bottom_matched;
    logic signed [6:0] eye_edge        [4][8];
    logic [3:0]        edge_found      [8];

    // Trim calibration: steps 6 and 7 find each rising slicer's clock crossing at the first
    // training tap in deskew codes, at the middle trim and then at trim 0 or 7
    logic              calibrating;
    logic signed [6:0] calibration_crossing [2][8];
    logic [1:0]        calibration_found    [8];
    logic [7:0]        calibration_low;

    assign edge_which    = 2'(edge_index - 3'd2);
    assign calibrating   = edge_phase && edge_index[2:1] == 2'b11;
    assign burst_pattern = (coarse || (edge_phase && !calibrating)) ? PATTERN_TRAINING : PATTERN_CLOCK;
    assign busy          = (state != IDLE);
    assign coarse_tap    = tap;
    assign deskew_flag   = flags;

    for (genvar dq = 0; dq < 8; dq++) begin : dq_codes
        assign deskew_code[dq * 5 +: 5] = code[dq];
        assign phase_rise[dq * 3 +: 3]  = trim_rise[dq];
        assign phase_fall[dq * 3 +: 3]  = trim_fall[dq];
    end

    // Read each slicer's bit on the clock pattern
    // A slicer sees one bit value all through the burst. Its samples 2 to 5 are judged,
    // which stay inside the data while the strobe moves by less than two bits.
    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            logic [2:0] rise_ones;
            logic [2:0] fall_ones;
            rise_ones = 3'(first_rise[dq * 4 + 2]) + 3'(first_rise[dq * 4 + 3])
                        + 3'(last_rise[dq * 4]) + 3'(last_rise[dq * 4 + 1]);
            fall_ones = 3'(first_fall[dq * 4 + 2]) + 3'(first_fall[dq * 4 + 3])
                        + 3'(last_fall[dq * 4]) + 3'(last_fall[dq * 4 + 1]);
            value[dq]     = (rise_ones >= 3'd3);
            value[8 + dq] = (fall_ones >= 3'd3);
        end
    end

    // Run each DQ's training sequence over one burst
    // The DRAM sends PRBS7 (x^7 + x^6 + 1) from the same seeds, restarted on the first
    // training burst after a burst of another pattern, and continued from burst to burst.
    function automatic logic [6:0] training_seed(input int dq);
        return 7'h7f ^ 7'(dq * 19);
    endfunction

    function automatic logic [22:0] run_sequence(input logic [6:0] state_in);
        logic [6:0]  shift;
        logic [15:0] bits;
        shift = state_in;
        for (int i = 0; i < 16; i++) begin
            bits[i] = shift[6] ^ shift[5];
            shift   = {shift[5:0], bits[i]};
        end
        return {shift, bits};
    endfunction

    logic [22:0] sequence_run [8];

    always_comb begin
        for (int dq = 0; dq < 8; dq++) sequence_run[dq] = run_sequence(expected_state[dq]);
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            for (int dq = 0; dq < 8; dq++) expected_bits[dq] <= '0;
        end else begin
            for (int dq = 0; dq < 8; dq++) expected_bits[dq] <= sequence_run[dq][15:0];
        end
    end

    // Compare each slicer's eight samples with the sequence at seven alignments
    // Alignment a reads sample i as bit 2i + a - 3 (rising) or 2i + a - 2 (falling), so that
    // the search may move a slicer by up to three bits from the burst's framing. A bit outside
    // the burst is the low preamble or postamble.
    function automatic logic expected_at(input logic [15:0] bits, input int index);
        if (index < 0 || index > 15) return 1'b0;
        return bits[index];
    endfunction

    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            for (int a = 0; a < 7; a++) begin
                logic rise_equal;
                logic fall_equal;
                rise_equal = 1'b1;
                fall_equal = 1'b1;
                for (int i = 0; i < 8; i++) begin
                    logic rise_sample;
                    logic fall_sample;
                    rise_sample = (i < 4) ? first_rise[dq * 4 + i] : last_rise[dq * 4 + i - 4];
                    fall_sample = (i < 4) ? first_fall[dq * 4 + i] : last_fall[dq * 4 + i - 4];
                    if (rise_sample != expected_at(expected_bits[dq], 2 * i + a - 3)) rise_equal = 1'b0;
                    if (fall_sample != expected_at(expected_bits[dq], 2 * i + a - 2)) fall_equal = 1'b0;
                end
                match_now[dq][a]     = rise_equal;
                match_now[8 + dq][a] = fall_equal;
            end
        end
    end

    // Take the earliest alignment that matched every burst of a probe
    function automatic logic [3:0] earliest_alignment(input logic [6:0] hits);
        logic [3:0] result;
        result = '0;
        for (int a = 6; a >= 0; a--) begin
            if (hits[a]) result = {1'b1, 3'(a)};
        end
        return result;
    endfunction

    // Judge the searched slicer of each DQ against the alignment read at the range's end
    // An opening edge is searched where the top of the range reads the eye, so a position
    // below it fails. A closing edge is searched where the bottom reads the eye. The top of
    // the first training tap and the bottom of the second read the same bit, so an end that
    // lies on its edge and matched nothing takes the other end's alignment.
    logic [15:0] edge_usable;
    logic [2:0]  edge_reference [16];

    always_comb begin
        for (int slicer = 0; slicer < 16; slicer++) begin
            edge_usable[slicer] = top_matched[slicer] || bottom_matched[slicer];
            if (edge_which[0])
                edge_reference[slicer] = bottom_matched[slicer] ? alignment_bottom[slicer] : alignment_top[slicer];
            else
                edge_reference[slicer] = top_matched[slicer] ? alignment_top[slicer] : alignment_bottom[slicer];
        end
    end

    logic [7:0] edge_low_side;

    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            logic [6:0] hits;
            logic [2:0] reference;
            logic       pass;
            hits      = edge_which[1] ? match_all[8 + dq] : match_all[dq];
            reference = edge_which[1] ? edge_reference[8 + dq] : edge_reference[dq];
            pass      = hits[reference];
            edge_low_side[dq] = edge_which[0] ? pass : !pass;
        end
    end

    // Map a search position onto the deskew code and the phase trim
    // Positions 0 to the limit are deskew codes at the middle trim. Below code 0 and above the
    // limit a position is one trim step, so that the search reaches as far as the trim does.
    function automatic logic [4:0] code_at(input logic signed [6:0] at, input logic [4:0] limit);
        if (at < 7'sd0)                           return 5'd0;
        else if (at > $signed({2'b00, limit}))    return limit;
        else                                      return at[4:0];
    endfunction

    function automatic logic [2:0] trim_at(input logic signed [6:0] at, input logic [4:0] limit);
        logic signed [6:0] trim;
        trim = $signed({4'd0, PHASE_MIDDLE});
        if (at < 7'sd0)                           trim = at + trim;
        else if (at > $signed({2'b00, limit}))    trim = at - $signed({2'b00, limit}) + trim;
        return trim[2:0];
    endfunction

    logic signed [6:0] top_position;
    logic signed [6:0] calibration_top;
    logic signed [6:0] calibration_start;
    logic signed [6:0] sweep_bottom;
    logic signed [6:0] sweep_top;
    logic signed [6:0] start_position;
    logic signed [7:0] range_sum;

    assign top_position   = $signed({2'b00, deskew_limit}) + 7'sd3;
    assign sweep_bottom   = POSITION_BOTTOM + 7'sd1;
    assign calibration_top   = $signed({2'b00, deskew_limit}) + 7'sd1;
    assign calibration_start = $signed({2'b00, deskew_limit}) >>> 1;
    assign sweep_top      = top_position - 7'sd1;
    assign range_sum      = $signed({POSITION_BOTTOM[6], POSITION_BOTTOM})
                            + $signed({top_position[6], top_position});
    assign start_position = 7'(range_sum >>> 1);

    // Keep the position pair that reads different bits
    logic [7:0]        here;
    logic signed [6:0] next_low      [8];
    logic signed [6:0] next_high     [8];
    logic signed [6:0] next_position [8];

    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            logic signed [7:0] sum;
            here[dq]      = search[1] ? value[8 + dq] : value[dq];
            next_low[dq]  = low[dq];
            next_high[dq] = high[dq];
            if (calibrating ? (value[dq] == clock_bottom[first_tap][dq])
                : edge_phase ? edge_low_side[dq] : (here[dq] == bottom_value[dq])) next_low[dq]  = position[dq];
            else                                                                  next_high[dq] = position[dq];
            sum = $signed({next_low[dq][6], next_low[dq]}) + $signed({next_high[dq][6], next_high[dq]});
            next_position[dq] = 7'(sum >>> 1);
        end
    end

    // Mark what lies within reach at a tap
    // The coarse sweep reads the training sequence one position inside each end of the
    // extended range. An opening edge lies within reach where the top reads an alignment that
    // the bottom does not, and a closing edge where the bottom reads one that the top does not.
    // A clock crossing lies within reach where the two alignments are an odd count of bits
    // apart, and the clock pattern (bit 0 a one) reads a one at the bottom where the bottom's
    // alignment takes even bits.
    logic [15:0] sweep_open;
    logic [15:0] sweep_close;
    logic [15:0] sweep_clock;
    logic [15:0] sweep_bottom_value;

    always_comb begin
        for (int slicer = 0; slicer < 16; slicer++) begin
            logic [3:0] top_alignment;
            logic [3:0] bottom_alignment;
            top_alignment    = earliest_alignment(match_all[slicer]);
            bottom_alignment = earliest_alignment(bottom_match[slicer]);
            sweep_open[slicer]  = top_alignment[3] && !bottom_match[slicer][top_alignment[2:0]];
            sweep_close[slicer] = bottom_alignment[3] && !match_all[slicer][bottom_alignment[2:0]];
            sweep_clock[slicer] = top_alignment[3] && bottom_alignment[3]
                                  && (top_alignment[0] != bottom_alignment[0]);
            sweep_bottom_value[slicer] = (slicer >= 8) ^ bottom_alignment[0];
        end
    end

    // Pick the two training taps four apart of an operating tap, inside the line
    function automatic logic [2:0] first_of(input logic [2:0] k);
        return (k < 3'd2) ? k + 3'd2 : k - 3'd2;
    endfunction

    function automatic logic [2:0] second_of(input logic [2:0] k);
        return (k < 3'd2) ? k + 3'd6 : k + 3'd2;
    endfunction

    function automatic logic [4:0] count_ones(input logic [15:0] bits);
        logic [4:0] count;
        count = '0;
        for (int s = 0; s < 16; s++) count = count + 5'(bits[s]);
        return count;
    endfunction

    // Take the lowest operating tap whose training taps reach every slicer's eye edges
    // A lower tap samples with a shorter path, and so with an earlier strobe edge, and its
    // eye lies within the deskew and trim reach when the opening edge lies within reach at its
    // first training tap and the closing edge at its second. Operating taps 1 and 2 also need
    // both clock crossings, for the tap excess. The lowest such tap gives the smallest bit order
    // m. When no tap reaches the whole byte, the tap that reaches the most slicers is taken, and
    // the others end flagged. The counts are registered and settle in SETTLE before the
    // operating tap is taken.
    logic [15:0] tap_reach [4];

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            tap_reach[k] = open_reach[first_of(3'(k))] & close_reach[second_of(3'(k))];
            if (k < 2) tap_reach[k] = tap_reach[k] & clock_reach[first_of(3'(k))] & clock_reach[second_of(3'(k))];
        end
    end

    logic [4:0] reach_count [4];
    logic [3:0] reach_all;
    logic [2:0] best_tap;
    logic [2:0] next_best_tap;
    logic [4:0] best_count;

    always_comb begin
        next_best_tap = 3'd0;
        best_count    = reach_count[0];
        for (int k = 1; k < 4; k++) begin
            if (reach_count[k] > best_count) begin
                next_best_tap = 3'(k);
                best_count    = reach_count[k];
            end
        end
        for (int k = 3; k >= 0; k--) begin
            if (reach_all[k]) next_best_tap = 3'(k);
        end
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            best_tap  <= '0;
            reach_all <= '0;
            for (int k = 0; k < 4; k++) reach_count[k] <= '0;
        end else begin
            best_tap <= next_best_tap;
            for (int k = 0; k < 4; k++) begin
                reach_all[k]   <= &tap_reach[k];
                reach_count[k] <= count_ones(tap_reach[k]);
            end
        end
    end

    // Start each search from the sweep's two probes at its tap
    logic [2:0] second_tap;
    logic [1:0] next_search;
    logic [2:0] start_tap;
    logic [7:0] start_bottom;
    logic [7:0] start_found;

    assign first_tap   = first_of(operating_tap);
    assign second_tap  = second_of(operating_tap);
    assign next_search = coarse ? 2'd0 : search + 2'd1;
    assign start_tap   = coarse ? first_of(best_tap) : (search[0] ? first_tap : second_tap);

    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            start_bottom[dq] = next_search[1] ? clock_bottom[start_tap][8 + dq] : clock_bottom[start_tap][dq];
            start_found[dq]  = next_search[1] ? clock_reach[start_tap][8 + dq] : clock_reach[start_tap][dq];
        end
    end

    // Centre each slicer between the edges of its eye
    // The eye opens at the first training tap and closes at the second, each edge the first
    // position that reads the training sequence at the end's alignment, or the last one that
    // does. With the training taps at k - 2 and k + 2 the eye at tap k lies halfway between the
    // two edges, whatever a tap's length. With taps k + 2 and k + 6 the midpoint is the eye at
    // tap k + 4, and the eye at tap k lies one bit earlier in the data, which is four taps less
    // one bit later in deskew codes. That excess comes from the clock pattern's crossings x1 at
    // the first tap and x2 at the second, which are one bit apart in the data, as x1 - x2. The
    // clock pattern runs on every DQ at once, and its crosstalk moves both crossings alike. The
    // two slicers of a DQ see crossings of opposite direction at the same tap, so their mean
    // of x1 - x2 cancels the difference between rising and falling crossings, and the byte's
    // mean is used when every crossing was found. A slicer whose edges were not both found is
    // flagged. Positions are in half positions, an edge or a
    // crossing between positions c and c + 1 being 2c + 1. The shared deskew code takes the
    // mean of the DQ's two slicers, moved into the codes that both trims reach, and each
    // slicer's phase trim takes up its own remainder at the measured trim step.
    // The arithmetic runs in five registered stages, which settle while the FSM waits in
    // SETTLE, so that no path through it takes more than a word clock.
    logic signed [8:0] tap_excess    [8];
    logic signed [8:0] rise_middle   [8];
    logic signed [8:0] fall_middle   [8];
    logic [7:0]        rise_found;
    logic [7:0]        fall_found;
    logic              all_found;
    logic signed [8:0] byte_excess;
    logic signed [8:0] rise_half     [8];
    logic signed [8:0] fall_half     [8];
    logic [7:0]        rise_outside;
    logic [7:0]        fall_outside;
    logic signed [13:0] ratio_sum;
    logic [3:0]         ratio_count;
    logic [3:0]         ratio_slicers;
    logic signed [15:0] threshold    [9];
    logic signed [15:0] rise_scaled  [8];
    logic signed [15:0] fall_scaled  [8];
    logic signed [8:0] code_mean     [8];
    logic signed [8:0] code_lowest   [8];
    logic signed [8:0] code_highest  [8];
    logic [4:0]        centre_code   [8];
    logic [2:0]        centre_rise   [8];
    logic [2:0]        centre_fall   [8];
    logic [15:0]       centre_flags;

    function automatic logic signed [8:0] extend(input logic signed [6:0] crossing_position);
        return $signed({{2{crossing_position[6]}}, crossing_position});
    endfunction

    function automatic logic [4:0] code_of(input logic signed [8:0] centre, input logic [4:0] limit);
        if (centre < 9'sd0)                          return 5'd0;
        else if (centre > $signed({4'd0, limit}))    return limit;
        else                                         return centre[4:0];
    endfunction

    logic signed [11:0] excess_sum;
    logic signed [8:0]  top_half;
    logic signed [8:0]  bottom_half;
    logic signed [8:0]  rise_step [8];
    logic signed [8:0]  fall_step [8];

    always_comb begin
        excess_sum = '0;
        for (int dq = 0; dq < 8; dq++) excess_sum = excess_sum + 12'(tap_excess[dq]);
        top_half    = $signed({top_position[6], top_position, 1'b0});
        bottom_half = $signed({POSITION_BOTTOM[6], POSITION_BOTTOM, 1'b0});
        for (int dq = 0; dq < 8; dq++) begin
            rise_step[dq] = rise_middle[dq];
            fall_step[dq] = fall_middle[dq];
            if (operating_tap < 3'd2) begin
                rise_step[dq] = rise_middle[dq] + (all_found ? byte_excess : tap_excess[dq]);
                fall_step[dq] = fall_middle[dq] + (all_found ? byte_excess : tap_excess[dq]);
            end
        end
    end

    // Measure the trim step in deskew codes
    // Each DQ's rising slicer gives twelve trim steps in codes, from its crossing at the middle
    // trim and at trim 0 (four steps) or trim 7 (three steps). The byte's sum over the DQ whose
    // two crossings were found, and their count, stand for the ratio, and one trim step is
    // taken as one code where no DQ gave both.
    logic signed [10:0] span_twelve [8];
    logic [7:0]         span_valid;
    logic signed [13:0] span_sum;
    logic [3:0]         span_count;

    always_comb begin
        span_sum   = '0;
        span_count = '0;
        for (int dq = 0; dq < 8; dq++) begin
            logic signed [10:0] difference;
            difference = 11'(extend(calibration_crossing[1][dq])) - 11'(extend(calibration_crossing[0][dq]));
            span_twelve[dq] = calibration_low[dq] ? 11'sd3 * difference : -11'sd4 * difference;
            span_valid[dq]  = (&calibration_found[dq]) && span_twelve[dq] > 11'sd0;
            if (span_valid[dq]) begin
                span_sum   = span_sum + 14'(span_twelve[dq]);
                span_count = span_count + 4'd1;
            end
        end
    end

    // Multiply each slicer's remainder from the shared code by the count of DQ measured
    logic signed [14:0] rise_product [8];
    logic signed [14:0] fall_product [8];

    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            logic signed [9:0] rise_remainder;
            logic signed [9:0] fall_remainder;
            rise_remainder = 10'(rise_half[dq]) - $signed({4'b0000, centre_code[dq], 1'b0});
            fall_remainder = 10'(fall_half[dq]) - $signed({4'b0000, centre_code[dq], 1'b0});
            rise_product[dq] = 15'(rise_remainder) * $signed({11'd0, ratio_slicers});
            fall_product[dq] = 15'(fall_remainder) * $signed({11'd0, ratio_slicers});
        end
    end

    // Scale a slicer's remainder in half codes by the trim step and round it to a trim code
    // The trim offset u is 6 n d / S for a remainder of d half codes, so each threshold
    // (2j + 1) S is compared with 12 n d. The flag is set beyond trims 0 and 7.
    function automatic logic [3:0] trim_scaled(input logic signed [15:0] scaled);
        logic [3:0] count;
        if (scaled >= threshold[8]) return {1'b1, 3'd7};
        if (scaled < threshold[0])  return {1'b1, 3'd0};
        count = '0;
        for (int k = 1; k < 8; k++) begin
            if (scaled >= threshold[k]) count = count + 4'd1;
        end
        return {1'b0, count[2:0]};
    endfunction

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            all_found   <= 1'b0;
            byte_excess <= '0;
            ratio_sum     <= '0;
            ratio_count   <= '0;
            ratio_slicers <= '0;
            for (int k = 0; k < 9; k++) threshold[k] <= '0;
            rise_found  <= '0;
            fall_found  <= '0;
            rise_outside <= '0;
            fall_outside <= '0;
            for (int dq = 0; dq < 8; dq++) begin
                tap_excess[dq]  <= '0;
                rise_middle[dq] <= '0;
                fall_middle[dq] <= '0;
                rise_half[dq]   <= '0;
                fall_half[dq]   <= '0;
                code_mean[dq]    <= '0;
                rise_scaled[dq]  <= '0;
                fall_scaled[dq]  <= '0;
                code_lowest[dq]  <= '0;
                code_highest[dq] <= '0;
                centre_code[dq] <= '0;
            end
        end else begin
            // Take the midpoints and each DQ's tap excess
            all_found <= 1'b1;
            for (int dq = 0; dq < 8; dq++) begin
                tap_excess[dq]  <= extend(crossing[0][dq]) - extend(crossing[1][dq])
                                   + extend(crossing[2][dq]) - extend(crossing[3][dq]);
                rise_middle[dq] <= extend(eye_edge[0][dq]) + extend(eye_edge[1][dq]) + 9'sd1;
                fall_middle[dq] <= extend(eye_edge[2][dq]) + extend(eye_edge[3][dq]) + 9'sd1;
                rise_found[dq]  <= edge_found[dq][0] && edge_found[dq][1];
                fall_found[dq]  <= edge_found[dq][2] && edge_found[dq][3];
                if (!(&found[dq])) all_found <= 1'b0;
            end

            // Average the tap excess over the byte, and keep the trim step's sum
            byte_excess <= 9'((excess_sum + 12'sd4) >>> 3);
            ratio_sum   <= span_sum;
            ratio_count <= span_count;

            // Set the rounding thresholds of the trim step, one code a step without a measure
            ratio_slicers <= (ratio_count == 4'd0) ? 4'd1 : ratio_count;
            for (int k = 0; k < 9; k++)
                threshold[k] <= 16'(2 * k - 9) * ((ratio_count == 4'd0) ? 16'sd12 : 16'(ratio_sum));

            // Step back one bit from the eye at tap k + 4, and flag a centre out of range
            for (int dq = 0; dq < 8; dq++) begin
                rise_outside[dq] <= (rise_step[dq] < bottom_half) || (rise_step[dq] > top_half);
                fall_outside[dq] <= (fall_step[dq] < bottom_half) || (fall_step[dq] > top_half);
                rise_half[dq] <= (rise_step[dq] < bottom_half) ? bottom_half
                                 : (rise_step[dq] > top_half) ? top_half : rise_step[dq];
                fall_half[dq] <= (fall_step[dq] < bottom_half) ? bottom_half
                                 : (fall_step[dq] > top_half) ? top_half : fall_step[dq];
            end

            // Bound the shared code by the reach of both trims
            // A trim reaches from four steps below the code to three above it, so a slicer
            // centred at half position h takes codes (h - 5) / 2 to (h + 9) / 2, rounded inward.
            // The bounds take a trim step as one code, which the measured steps exceed.
            for (int dq = 0; dq < 8; dq++) begin
                logic signed [8:0] later;
                logic signed [8:0] earlier;
                later   = (rise_half[dq] > fall_half[dq]) ? rise_half[dq] : fall_half[dq];
                earlier = (rise_half[dq] > fall_half[dq]) ? fall_half[dq] : rise_half[dq];
                code_mean[dq]    <= (rise_half[dq] + fall_half[dq] + 9'sd2) >>> 2;
                code_lowest[dq]  <= (later - 9'sd5) >>> 1;
                code_highest[dq] <= (earlier + 9'sd9) >>> 1;
            end

            // Share the mean, rounded, inside both trims' reach where one exists, and inside the code range
            for (int dq = 0; dq < 8; dq++) begin
                if (rise_found[dq] && fall_found[dq]) begin
                    if (code_lowest[dq] <= code_highest[dq] && code_mean[dq] < code_lowest[dq])
                        centre_code[dq] <= code_of(code_lowest[dq], deskew_limit);
                    else if (code_lowest[dq] <= code_highest[dq] && code_mean[dq] > code_highest[dq])
                        centre_code[dq] <= code_of(code_highest[dq], deskew_limit);
                    else
                        centre_code[dq] <= code_of(code_mean[dq], deskew_limit);
                end else if (rise_found[dq])
                    centre_code[dq] <= code_of((rise_half[dq] + 9'sd1) >>> 1, deskew_limit);
                else if (fall_found[dq])
                    centre_code[dq] <= code_of((fall_half[dq] + 9'sd1) >>> 1, deskew_limit);
                else
                    centre_code[dq] <= deskew_limit >> 1;
            end

            // Scale each slicer's remainder from the shared code, times twelve by shifts
            for (int dq = 0; dq < 8; dq++) begin
                rise_scaled[dq] <= (16'(rise_product[dq]) <<< 3) + (16'(rise_product[dq]) <<< 2);
                fall_scaled[dq] <= (16'(fall_product[dq]) <<< 3) + (16'(fall_product[dq]) <<< 2);
            end
        end
    end

    // Trim each slicer's remainder
    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            logic [3:0] rise_trim;
            logic [3:0] fall_trim;
            rise_trim = trim_scaled(rise_scaled[dq]);
            fall_trim = trim_scaled(fall_scaled[dq]);
            centre_rise[dq] = rise_found[dq] ? rise_trim[2:0] : PHASE_MIDDLE;
            centre_fall[dq] = fall_found[dq] ? fall_trim[2:0] : PHASE_MIDDLE;
            centre_flags[dq]     = !rise_found[dq] || rise_trim[3] || rise_outside[dq];
            centre_flags[8 + dq] = !fall_found[dq] || fall_trim[3] || fall_outside[dq];
        end
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            settle        <= '0;
            coarse        <= 1'b0;
            coarse_top    <= 1'b0;
            tap_probe     <= '0;
            search        <= '0;
            step          <= '0;
            tap           <= 3'd1;
            operating_tap <= 3'd0;
            burst_request <= 1'b0;
            load_deskew   <= 1'b0;
            done          <= 1'b0;
            flags         <= '0;
            bottom_value  <= '0;
            edge_phase    <= 1'b0;
            edge_index    <= '0;
            edge_burst    <= '0;
            calibration_low <= '0;
            top_matched   <= '0;
            bottom_matched <= '0;
            for (int slicer = 0; slicer < 16; slicer++) begin
                match_all[slicer]        <= '0;
                bottom_match[slicer]     <= '0;
                alignment_top[slicer]    <= '0;
                alignment_bottom[slicer] <= '0;
            end
            for (int dq = 0; dq < 8; dq++) begin
                code[dq]      <= 5'd16;
                position[dq]  <= '0;
                low[dq]       <= '0;
                high[dq]      <= '0;
                found[dq]     <= '0;
                trim_rise[dq] <= PHASE_MIDDLE;
                trim_fall[dq] <= PHASE_MIDDLE;
                expected_state[dq] <= '0;
                edge_found[dq]     <= '0;
                calibration_found[dq] <= '0;
                calibration_crossing[0][dq] <= '0;
                calibration_crossing[1][dq] <= '0;
                for (int i = 0; i < 4; i++) crossing[i][dq] <= '0;
                for (int i = 0; i < 4; i++) eye_edge[i][dq] <= '0;
            end
            for (int t = 0; t < 8; t++) begin
                open_reach[t]   <= '0;
                close_reach[t]  <= '0;
                clock_reach[t]  <= '0;
                clock_bottom[t] <= '0;
            end
        end else begin
            burst_request <= 1'b0;
            load_deskew   <= 1'b0;
            done          <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    // Sweep the coarse tap, each tap near the bottom and then near the top of the range
                    IDLE: begin
                        if (start) begin
                            flags      <= '0;
                            edge_phase <= 1'b0;
                            edge_burst <= '0;
                            coarse     <= 1'b1;
                            coarse_top <= 1'b0;
                            tap_probe  <= '0;
                            tap        <= '0;
                            for (int dq = 0; dq < 8; dq++) begin
                                expected_state[dq] <= training_seed(dq);
                                code[dq]      <= code_at(sweep_bottom, deskew_limit);
                                found[dq]     <= '0;
                                edge_found[dq] <= '0;
                                trim_rise[dq] <= trim_at(sweep_bottom, deskew_limit);
                                trim_fall[dq] <= trim_at(sweep_bottom, deskew_limit);
                            end
                            load_deskew <= 1'b1;
                            state       <= SET;
                        end
                    end

                    SET: state <= REQUEST;

                    REQUEST: begin
                        if (burst_ready) begin
                            burst_request <= 1'b1;
                            state         <= LISTEN;
                        end
                    end

                    // Keep the alignments that every burst of a probe matched, and run the sequence on
                    LISTEN: begin
                        if (burst_done) begin
                            if (coarse || (edge_phase && !calibrating)) begin
                                for (int slicer = 0; slicer < 16; slicer++)
                                    match_all[slicer] <= (edge_burst == 2'd0 ? 7'h7f : match_all[slicer]) & match_now[slicer];
                                for (int dq = 0; dq < 8; dq++)
                                    expected_state[dq] <= sequence_run[dq][22:16];
                                if (edge_burst == (coarse ? SWEEP_BURSTS : EDGE_BURSTS) - 2'd1) begin
                                    edge_burst <= '0;
                                    state      <= EVALUATE;
                                end else begin
                                    edge_burst <= edge_burst + 2'd1;
                                    state      <= REQUEST;
                                end
                            end else begin
                                state <= EVALUATE;
                            end
                        end
                    end

                    EVALUATE: begin
                        if (coarse) begin
                            // Read the top of the range at the same tap
                            if (!coarse_top) begin
                                for (int slicer = 0; slicer < 16; slicer++) bottom_match[slicer] <= match_all[slicer];
                                coarse_top <= 1'b1;
                                for (int dq = 0; dq < 8; dq++) begin
                                    code[dq]      <= code_at(sweep_top, deskew_limit);
                                    trim_rise[dq] <= trim_at(sweep_top, deskew_limit);
                                    trim_fall[dq] <= trim_at(sweep_top, deskew_limit);
                                end
                                load_deskew <= 1'b1;
                                state       <= SET;
                            end else begin
                                open_reach[tap_probe]   <= sweep_open;
                                close_reach[tap_probe]  <= sweep_close;
                                clock_reach[tap_probe]  <= sweep_clock;
                                clock_bottom[tap_probe] <= sweep_bottom_value;
                                coarse_top              <= 1'b0;
                                if (tap_probe == 3'd7) begin
                                    settle <= '0;
                                    state  <= SETTLE;
                                end else begin
                                    tap_probe <= tap_probe + 3'd1;
                                    tap       <= tap_probe + 3'd1;
                                    for (int dq = 0; dq < 8; dq++) begin
                                        code[dq]      <= code_at(sweep_bottom, deskew_limit);
                                        trim_rise[dq] <= trim_at(sweep_bottom, deskew_limit);
                                        trim_fall[dq] <= trim_at(sweep_bottom, deskew_limit);
                                    end
                                    load_deskew <= 1'b1;
                                    state       <= SET;
                                end
                            end
                        end else if (edge_phase && edge_index == 3'd0) begin
                            // Read the second training tap at the bottom of the range
                            for (int slicer = 0; slicer < 16; slicer++)
                                {top_matched[slicer], alignment_top[slicer]} <= earliest_alignment(match_all[slicer]);
                            edge_index <= 3'd1;
                            tap        <= second_tap;
                            for (int dq = 0; dq < 8; dq++) begin
                                code[dq]      <= code_at(sweep_bottom, deskew_limit);
                                trim_rise[dq] <= trim_at(sweep_bottom, deskew_limit);
                                trim_fall[dq] <= trim_at(sweep_bottom, deskew_limit);
                            end
                            load_deskew <= 1'b1;
                            state       <= SET;
                        end else if (edge_phase && edge_index == 3'd1) begin
                            // Start the rising slicers' opening edge at the first training tap
                            for (int slicer = 0; slicer < 16; slicer++)
                                {bottom_matched[slicer], alignment_bottom[slicer]} <= earliest_alignment(match_all[slicer]);
                            edge_index <= 3'd2;
                            tap        <= first_tap;
                            step       <= '0;
                            for (int dq = 0; dq < 8; dq++) begin
                                low[dq]       <= POSITION_BOTTOM;
                                high[dq]      <= top_position;
                                position[dq]  <= start_position;
                                code[dq]      <= code_at(start_position, deskew_limit);
                                trim_rise[dq] <= trim_at(start_position, deskew_limit);
                                trim_fall[dq] <= trim_at(start_position, deskew_limit);
                            end
                            load_deskew <= 1'b1;
                            state       <= SET;
                        end else if (calibrating) begin
                            // Halve each rising slicer's interval in deskew codes at a fixed trim
                            for (int dq = 0; dq < 8; dq++) begin
                                low[dq]       <= next_low[dq];
                                high[dq]      <= next_high[dq];
                                position[dq]  <= next_position[dq];
                                code[dq]      <= code_at(next_position[dq], deskew_limit);
                                if (step == STEP_LAST) begin
                                    calibration_crossing[edge_index[0]][dq] <= next_low[dq];
                                    calibration_found[dq][edge_index[0]] <= clock_reach[first_tap][dq]
                                        && next_low[dq] != -7'sd1 && next_high[dq] != calibration_top;
                                end
                            end

                            // Move the crossing away from the nearer end of the codes with the second trim
                            if (step == STEP_LAST && edge_index == 3'd6) begin
                                edge_index <= 3'd7;
                                step       <= '0;
                                for (int dq = 0; dq < 8; dq++) begin
                                    calibration_low[dq] <= next_low[dq] < calibration_start;
                                    low[dq]       <= -7'sd1;
                                    high[dq]      <= calibration_top;
                                    position[dq]  <= calibration_start;
                                    code[dq]      <= code_at(calibration_start, deskew_limit);
                                    trim_rise[dq] <= (next_low[dq] < calibration_start) ? 3'd0 : 3'd7;
                                    trim_fall[dq] <= (next_low[dq] < calibration_start) ? 3'd0 : 3'd7;
                                end
                                load_deskew <= 1'b1;
                                state       <= SET;
                            end else if (step == STEP_LAST) begin
                                settle <= '0;
                                state  <= SETTLE;
                            end else begin
                                step        <= step + 3'd1;
                                load_deskew <= 1'b1;
                                state       <= SET;
                            end
                        end else if (edge_phase) begin
                            // Halve each searched slicer's interval, and note its edge
                            // An edge counts as found when an end read the eye and the edge lies
                            // clear of the range's end away from the eye. An edge next to the end
                            // on the eye's side counts, because the sweep read the eye there.
                            for (int dq = 0; dq < 8; dq++) begin
                                low[dq]       <= next_low[dq];
                                high[dq]      <= next_high[dq];
                                position[dq]  <= next_position[dq];
                                code[dq]      <= code_at(next_position[dq], deskew_limit);
                                trim_rise[dq] <= trim_at(next_position[dq], deskew_limit);
                                trim_fall[dq] <= trim_at(next_position[dq], deskew_limit);
                                if (step == STEP_LAST) begin
                                    eye_edge[edge_which][dq] <= next_low[dq];
                                    edge_found[dq][edge_which] <= edge_usable[edge_which[1] ? 8 + dq : dq]
                                        && (edge_which[0] ? next_high[dq] != top_position
                                                          : next_low[dq] != POSITION_BOTTOM);
                                end
                            end

                            if (step == STEP_LAST) begin
                                if (edge_index == 3'd5) begin
                                    // Calibrate the trim step at the first training tap
                                    edge_index <= 3'd6;
                                    step       <= '0;
                                    tap        <= first_tap;
                                    for (int dq = 0; dq < 8; dq++) begin
                                        low[dq]       <= -7'sd1;
                                        high[dq]      <= calibration_top;
                                        position[dq]  <= calibration_start;
                                        code[dq]      <= code_at(calibration_start, deskew_limit);
                                        trim_rise[dq] <= PHASE_MIDDLE;
                                        trim_fall[dq] <= PHASE_MIDDLE;
                                    end
                                    load_deskew <= 1'b1;
                                    state       <= SET;
                                end else begin
                                    edge_index <= edge_index + 3'd1;
                                    step       <= '0;
                                    tap        <= edge_which[0] ? first_tap : second_tap;
                                    for (int dq = 0; dq < 8; dq++) begin
                                        low[dq]       <= POSITION_BOTTOM;
                                        high[dq]      <= top_position;
                                        position[dq]  <= start_position;
                                        code[dq]      <= code_at(start_position, deskew_limit);
                                        trim_rise[dq] <= trim_at(start_position, deskew_limit);
                                        trim_fall[dq] <= trim_at(start_position, deskew_limit);
                                    end
                                    load_deskew <= 1'b1;
                                    state       <= SET;
                                end
                            end else begin
                                step        <= step + 3'd1;
                                load_deskew <= 1'b1;
                                state       <= SET;
                            end
                        end else begin
                            // Halve each slicer's interval
                            for (int dq = 0; dq < 8; dq++) begin
                                low[dq]       <= next_low[dq];
                                high[dq]      <= next_high[dq];
                                position[dq]  <= next_position[dq];
                                code[dq]      <= code_at(next_position[dq], deskew_limit);
                                trim_rise[dq] <= trim_at(next_position[dq], deskew_limit);
                                trim_fall[dq] <= trim_at(next_position[dq], deskew_limit);

                                // Note the crossing, flagged at an end of the range
                                if (step == STEP_LAST) begin
                                    crossing[search][dq] <= next_low[dq];
                                    if (found[dq][search] && (next_low[dq] == POSITION_BOTTOM
                                        || next_high[dq] == top_position)) begin
                                        flags[search[1] ? 8 + dq : dq] <= 1'b1;
                                    end
                                    if (!found[dq][search]) begin
                                        flags[search[1] ? 8 + dq : dq] <= 1'b1;
                                    end
                                end
                            end

                            if (step == STEP_LAST) begin
                                if (search == 2'd3) begin
                                    // Read the training sequence at the first training tap's top
                                    edge_phase <= 1'b1;
                                    edge_index <= 3'd0;
                                    tap        <= first_tap;
                                    for (int dq = 0; dq < 8; dq++) begin
                                        expected_state[dq] <= training_seed(dq);
                                        code[dq]           <= code_at(sweep_top, deskew_limit);
                                        trim_rise[dq]      <= trim_at(sweep_top, deskew_limit);
                                        trim_fall[dq]      <= trim_at(sweep_top, deskew_limit);
                                    end
                                    load_deskew <= 1'b1;
                                    state       <= SET;
                                end else begin
                                    search <= next_search;
                                    step   <= '0;
                                    tap    <= start_tap;
                                    for (int dq = 0; dq < 8; dq++) begin
                                        bottom_value[dq]           <= start_bottom[dq];
                                        found[dq][next_search]     <= start_found[dq];
                                        low[dq]                    <= POSITION_BOTTOM;
                                        high[dq]                   <= top_position;
                                        position[dq]               <= start_position;
                                        code[dq]                   <= code_at(start_position, deskew_limit);
                                        trim_rise[dq]              <= trim_at(start_position, deskew_limit);
                                        trim_fall[dq]              <= trim_at(start_position, deskew_limit);
                                    end
                                    load_deskew <= 1'b1;
                                    state       <= SET;
                                end
                            end else begin
                                step        <= step + 3'd1;
                                load_deskew <= 1'b1;
                                state       <= SET;
                            end
                        end
                    end

                    // Choose the operating tap and start the crossing searches at its first training tap
                    // Operating taps 3 to 8 need no tap excess and go straight to the eye edges,
                    // where the training sequence runs on from the sweep.
                    CENTRE: begin
                        coarse        <= 1'b0;
                        operating_tap <= best_tap;
                        tap           <= start_tap;
                        if (best_tap < 3'd2) begin
                            search <= next_search;
                            step   <= '0;
                            for (int dq = 0; dq < 8; dq++) begin
                                bottom_value[dq]       <= start_bottom[dq];
                                found[dq][next_search] <= start_found[dq];
                                low[dq]                <= POSITION_BOTTOM;
                                high[dq]               <= top_position;
                                position[dq]           <= start_position;
                                code[dq]               <= code_at(start_position, deskew_limit);
                                trim_rise[dq]          <= trim_at(start_position, deskew_limit);
                                trim_fall[dq]          <= trim_at(start_position, deskew_limit);
                            end
                        end else begin
                            edge_phase <= 1'b1;
                            edge_index <= 3'd0;
                            for (int dq = 0; dq < 8; dq++) begin
                                code[dq]      <= code_at(sweep_top, deskew_limit);
                                trim_rise[dq] <= trim_at(sweep_top, deskew_limit);
                                trim_fall[dq] <= trim_at(sweep_top, deskew_limit);
                            end
                        end
                        load_deskew <= 1'b1;
                        state       <= SET;
                    end

                    // Let the tap choice or the centre arithmetic settle
                    SETTLE: begin
                        settle <= settle + 3'd1;
                        if (settle == 3'd5) state <= coarse ? CENTRE : FINISH;
                    end

                    // Set the operating tap, the shared codes and the trims
                    FINISH: begin
                        tap <= operating_tap;
                        for (int dq = 0; dq < 8; dq++) begin
                            code[dq]      <= centre_code[dq];
                            trim_rise[dq] <= centre_rise[dq];
                            trim_fall[dq] <= centre_fall[dq];
                        end
                        flags       <= flags | centre_flags;
                        load_deskew <= 1'b1;
                        done        <= 1'b1;
                        state       <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
