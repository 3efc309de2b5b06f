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

    localparam logic [2:0] PATTERN_CLOCK_EVEN = 3'd5;
    localparam logic [2:0] PATTERN_CLOCK_ODD  = 3'd6;
    localparam logic [2:0] PHASE_MIDDLE  = 3'd4;

    localparam logic [3:0] IDLE     = 4'd0;
    localparam logic [3:0] SET      = 4'd1;
    localparam logic [3:0] REQUEST  = 4'd2;
    localparam logic [3:0] LISTEN   = 4'd3;
    localparam logic [3:0] EVALUATE = 4'd4;
    localparam logic [3:0] CENTRE   = 4'd5;
    localparam logic [3:0] FINISH   = 4'd6;
    localparam logic [3:0] HOLD     = 4'd7;
    localparam logic [3:0] SETTLE   = 4'd8;

    // Searches: rising slicers at the two training taps, then falling slicers at both
    localparam logic [2:0] STEP_BOTTOM = 3'd0;
    localparam logic [2:0] STEP_TOP    = 3'd1;
    localparam logic [2:0] STEP_LAST   = 3'd6;

    logic [3:0]  state;
    logic [2:0]  settle;
    logic        coarse;
    logic [2:0]  tap_probe;
    logic [1:0]  search;
    logic [2:0]  step;
    logic [2:0]  tap;
    logic [2:0]  operating_tap;
    logic [4:0]  code        [8];
    logic [4:0]  low         [8];
    logic [4:0]  high        [8];
    logic [4:0]  crossing    [4][8];
    logic [3:0]  found       [8];
    logic [7:0]  bottom_value;
    logic [15:0] tap_values  [8];
    logic [2:0]  trim_rise   [8];
    logic [2:0]  trim_fall   [8];
    logic [15:0] burst_value;
    logic [15:0] even_value;
    logic [15:0] value;
    logic        odd_half;
    logic [15:0] flags;

    assign burst_pattern = odd_half ? PATTERN_CLOCK_ODD : PATTERN_CLOCK_EVEN;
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
            burst_value[dq]     = (rise_ones >= 3'd3);
            burst_value[8 + dq] = (fall_ones >= 3'd3);
        end
    end

    // Take each DQ from the burst in which its neighbours were held low
    // A probe is two bursts, the clock pattern on the even DQ and then on the odd DQ, because
    // neighbours that toggle in step move the crossings by their crosstalk, which PRBS7 data
    // averages out.
    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            value[dq]     = (dq % 2 == 0) ? even_value[dq] : burst_value[dq];
            value[8 + dq] = (dq % 2 == 0) ? even_value[8 + dq] : burst_value[8 + dq];
        end
    end

    // Keep the code pair that reads different bits
    // The top probe opens the search over the whole range.
    logic [7:0] here;
    logic [4:0] next_low  [8];
    logic [4:0] next_high [8];

    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            here[dq]      = search[1] ? value[8 + dq] : value[dq];
            next_low[dq]  = low[dq];
            next_high[dq] = high[dq];
            if (step == STEP_TOP) begin
                next_low[dq]  = '0;
                next_high[dq] = deskew_limit;
            end else if (step != STEP_BOTTOM) begin
                if (here[dq] == bottom_value[dq]) next_low[dq]  = code[dq];
                else                              next_high[dq] = code[dq];
            end
        end
    end

    // Score each tap by its slicers' distance from the nearest change of bit
    // The clock pattern repeats every strobe period, so the taps are taken as a circle, and
    // taps four apart sample the same bit position one bit apart. The scores and the choice
    // are registered and settle in SETTLE before the operating tap is taken.
    logic [4:0] rise_score      [8];
    logic [4:0] fall_score      [8];
    logic [4:0] next_rise_score [8];
    logic [4:0] next_fall_score [8];
    logic [6:0] operating_score [4];
    logic [2:0] best_tap;
    logic [2:0] next_best_tap;
    logic [6:0] best_score;

    always_comb begin
        for (int t = 0; t < 8; t++) begin
            next_rise_score[t] = '0;
            next_fall_score[t] = '0;
            for (int s = 0; s < 16; s++) begin
                logic       tap_value;
                logic       near_change;
                logic       far_change;
                logic [4:0] points;
                tap_value   = tap_values[t][s];
                near_change = (tap_values[(t + 7) % 8][s] != tap_value)
                              || (tap_values[(t + 1) % 8][s] != tap_value);
                far_change  = (tap_values[(t + 6) % 8][s] != tap_value)
                              || (tap_values[(t + 2) % 8][s] != tap_value);
                points = near_change ? 5'd0 : (far_change ? 5'd1 : 5'd2);
                if (s < 8) next_rise_score[t] = next_rise_score[t] + points;
                else       next_fall_score[t] = next_fall_score[t] + points;
            end
        end
    end

    // Take the shortest of the best taps, 0 to 3, so that bit 0 has a preamble edge
    always_comb begin
        next_best_tap = 3'd0;
        best_score    = operating_score[0];
        for (int j = 1; j < 4; j++) begin
            if (operating_score[j] > best_score) begin
                next_best_tap = 3'(j);
                best_score    = operating_score[j];
            end
        end
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            best_tap <= '0;
            for (int j = 0; j < 4; j++) operating_score[j] <= '0;
            for (int t = 0; t < 8; t++) begin
                rise_score[t] <= '0;
                fall_score[t] <= '0;
            end
        end else begin
            best_tap <= next_best_tap;
            for (int j = 0; j < 4; j++) begin
                operating_score[j] <= 7'(rise_score[j]) + 7'(fall_score[j])
                                      + 7'(rise_score[j + 4]) + 7'(fall_score[j + 4]);
            end
            for (int t = 0; t < 8; t++) begin
                rise_score[t] <= next_rise_score[t];
                fall_score[t] <= next_fall_score[t];
            end
        end
    end

    // Pick the two training taps four apart, inside the line
    logic [2:0] first_tap;
    logic [2:0] second_tap;

    assign first_tap  = (operating_tap < 3'd2) ? operating_tap + 3'd2 : operating_tap - 3'd2;
    assign second_tap = (operating_tap < 3'd2) ? operating_tap + 3'd6 : operating_tap + 3'd2;

    // Centre each slicer from its two crossings
    // The crossings x1 at the first tap and x2 at the second are one bit apart in the data.
    // With the training taps at k - 2 and k + 2 the eye at tap k lies halfway between them,
    // (x1 + x2) / 2, whatever a tap's length. With taps k + 2 and k + 6 the midpoint is the eye
    // at tap k + 4, and the eye at tap k lies one bit earlier in the data, which is four taps
    // less one bit, x1 - x2, later in deskew codes. The two slicers of a DQ see crossings of
    // opposite direction at the same tap, so their mean of x1 - x2 cancels the difference
    // between rising and falling crossings, and the byte's mean is used when every crossing
    // was found. Codes are in half codes, a crossing between codes c and c + 1 being 2c + 1.
    // The shared deskew code takes the mean of the DQ's two slicers, and each slicer's phase
    // trim takes up its own remainder, taken as one trim step a code.
    // The arithmetic runs in four registered stages, which settle while the FSM waits in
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
    logic [4:0]        centre_code   [8];
    logic [2:0]        centre_rise   [8];
    logic [2:0]        centre_fall   [8];
    logic [15:0]       centre_flags;

    function automatic logic signed [8:0] extend(input logic [4:0] crossing_code);
        return $signed({4'd0, crossing_code});
    endfunction

    function automatic logic [3:0] trim_for(input logic signed [8:0] half_codes,
                                            input logic [4:0] shared_code);
        logic signed [8:0] rounded;
        logic signed [8:0] trimmed;
        rounded = (half_codes - $signed({3'b000, shared_code, 1'b0}) + 9'sd1) >>> 1;
        trimmed = rounded + 9'sd4;
        if (trimmed < 9'sd0)      return {1'b1, 3'd0};
        else if (trimmed > 9'sd7) return {1'b1, 3'd7};
        else                      return {1'b0, trimmed[2:0]};
    endfunction

    logic signed [11:0] excess_sum;
    logic signed [8:0]  top_half;
    logic signed [8:0]  rise_step [8];
    logic signed [8:0]  fall_step [8];

    always_comb begin
        excess_sum = '0;
        for (int dq = 0; dq < 8; dq++) excess_sum = excess_sum + 12'(tap_excess[dq]);
        top_half = $signed({3'd0, deskew_limit, 1'b0});
        for (int dq = 0; dq < 8; dq++) begin
            rise_step[dq] = rise_middle[dq];
            fall_step[dq] = fall_middle[dq];
            if (operating_tap < 3'd2) begin
                rise_step[dq] = rise_middle[dq] + (all_found ? byte_excess : tap_excess[dq]);
                fall_step[dq] = fall_middle[dq] + (all_found ? byte_excess : tap_excess[dq]);
            end
        end
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            all_found   <= 1'b0;
            byte_excess <= '0;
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
                centre_code[dq] <= '0;
            end
        end else begin
            // Take the midpoints and each DQ's tap excess
            all_found <= 1'b1;
            for (int dq = 0; dq < 8; dq++) begin
                tap_excess[dq]  <= extend(crossing[0][dq]) - extend(crossing[1][dq])
                                   + extend(crossing[2][dq]) - extend(crossing[3][dq]);
                rise_middle[dq] <= extend(crossing[0][dq]) + extend(crossing[1][dq]) + 9'sd1;
                fall_middle[dq] <= extend(crossing[2][dq]) + extend(crossing[3][dq]) + 9'sd1;
                rise_found[dq]  <= found[dq][0] && found[dq][1];
                fall_found[dq]  <= found[dq][2] && found[dq][3];
                if (!(&found[dq])) all_found <= 1'b0;
            end

            // Average the tap excess over the byte
            byte_excess <= 9'((excess_sum + 12'sd4) >>> 3);

            // Step back one bit from the eye at tap k + 4, and flag a centre out of range
            for (int dq = 0; dq < 8; dq++) begin
                rise_outside[dq] <= (rise_step[dq] < 9'sd0) || (rise_step[dq] > top_half);
                fall_outside[dq] <= (fall_step[dq] < 9'sd0) || (fall_step[dq] > top_half);
                rise_half[dq] <= (rise_step[dq] < 9'sd0) ? 9'sd0
                                 : (rise_step[dq] > top_half) ? top_half : rise_step[dq];
                fall_half[dq] <= (fall_step[dq] < 9'sd0) ? 9'sd0
                                 : (fall_step[dq] > top_half) ? top_half : fall_step[dq];
            end

            // Share the mean, rounded
            for (int dq = 0; dq < 8; dq++) begin
                if (rise_found[dq] && fall_found[dq])
                    centre_code[dq] <= 5'((rise_half[dq] + fall_half[dq] + 9'sd2) >>> 2);
                else if (rise_found[dq])
                    centre_code[dq] <= 5'((rise_half[dq] + 9'sd1) >>> 1);
                else if (fall_found[dq])
                    centre_code[dq] <= 5'((fall_half[dq] + 9'sd1) >>> 1);
                else
                    centre_code[dq] <= deskew_limit >> 1;
            end
        end
    end

    // Trim each slicer's remainder
    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            logic [3:0] rise_trim;
            logic [3:0] fall_trim;
            rise_trim = trim_for(rise_half[dq], centre_code[dq]);
            fall_trim = trim_for(fall_half[dq], centre_code[dq]);
            centre_rise[dq] = rise_found[dq] ? rise_trim[2:0] : PHASE_MIDDLE;
            centre_fall[dq] = fall_found[dq] ? fall_trim[2:0] : PHASE_MIDDLE;
            centre_flags[dq]     = rise_found[dq] && (rise_trim[3] || rise_outside[dq]);
            centre_flags[8 + dq] = fall_found[dq] && (fall_trim[3] || fall_outside[dq]);
        end
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            settle        <= '0;
            coarse        <= 1'b0;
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
            even_value    <= '0;
            odd_half      <= 1'b0;
            for (int dq = 0; dq < 8; dq++) begin
                code[dq]      <= 5'd16;
                low[dq]       <= '0;
                high[dq]      <= '0;
                found[dq]     <= '0;
                trim_rise[dq] <= PHASE_MIDDLE;
                trim_fall[dq] <= PHASE_MIDDLE;
                for (int i = 0; i < 4; i++) crossing[i][dq] <= '0;
            end
            for (int t = 0; t < 8; t++) tap_values[t] <= '0;
        end else begin
            burst_request <= 1'b0;
            load_deskew   <= 1'b0;
            done          <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    // Sweep the coarse tap with every deskew code at mid range
                    IDLE: begin
                        if (start) begin
                            flags     <= '0;
                            odd_half  <= 1'b0;
                            coarse    <= 1'b1;
                            tap_probe <= '0;
                            tap       <= '0;
                            for (int dq = 0; dq < 8; dq++) begin
                                code[dq]      <= deskew_limit >> 1;
                                found[dq]     <= '0;
                                trim_rise[dq] <= PHASE_MIDDLE;
                                trim_fall[dq] <= PHASE_MIDDLE;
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

                    LISTEN: begin
                        if (burst_done) begin
                            state <= odd_half ? EVALUATE : HOLD;
                        end
                    end

                    // Keep the even DQ's bits and read the odd DQ in a second burst
                    HOLD: begin
                        even_value <= burst_value;
                        odd_half   <= 1'b1;
                        state      <= REQUEST;
                    end

                    EVALUATE: begin
                        odd_half <= 1'b0;
                        if (coarse) begin
                            tap_values[tap_probe] <= value;
                            if (tap_probe == 3'd7) begin
                                settle <= '0;
                                state  <= SETTLE;
                            end else begin
                                tap_probe   <= tap_probe + 3'd1;
                                tap         <= tap_probe + 3'd1;
                                load_deskew <= 1'b1;
                                state       <= SET;
                            end
                        end else begin
                            for (int dq = 0; dq < 8; dq++) begin
                                case (step)
                                    STEP_BOTTOM: begin
                                        bottom_value[dq] <= here[dq];
                                        code[dq]         <= deskew_limit;
                                    end

                                    // Look for one crossing inside the deskew range
                                    STEP_TOP: begin
                                        found[dq][search] <= (here[dq] != bottom_value[dq]);
                                        code[dq] <= deskew_limit >> 1;
                                    end

                                    default: begin
                                        code[dq] <= 5'((6'(next_low[dq]) + 6'(next_high[dq])) >> 1);
                                    end
                                endcase
                                low[dq]  <= next_low[dq];
                                high[dq] <= next_high[dq];

                                // Note the crossing, flagged at an end code
                                if (step == STEP_LAST) begin
                                    crossing[search][dq] <= next_low[dq];
                                    if (found[dq][search] && (next_low[dq] == 5'd0
                                        || next_high[dq] == deskew_limit)) begin
                                        flags[search[1] ? 8 + dq : dq] <= 1'b1;
                                    end
                                    if (!found[dq][search]) begin
                                        flags[search[1] ? 8 + dq : dq] <= 1'b1;
                                    end
                                end
                            end

                            if (step == STEP_LAST) begin
                                if (search == 2'd3) begin
                                    settle <= '0;
                                    state  <= SETTLE;
                                end else begin
                                    search <= search + 2'd1;
                                    step   <= STEP_BOTTOM;
                                    tap    <= search[0] ? first_tap : second_tap;
                                    for (int dq = 0; dq < 8; dq++) code[dq] <= '0;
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
                    CENTRE: begin
                        coarse        <= 1'b0;
                        operating_tap <= best_tap;
                        tap           <= (best_tap < 3'd2) ? best_tap + 3'd2 : best_tap - 3'd2;
                        search        <= '0;
                        step          <= STEP_BOTTOM;
                        for (int dq = 0; dq < 8; dq++) code[dq] <= '0;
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
