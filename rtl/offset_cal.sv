// Slicer offset calibration
`timescale 1ns / 1ps

module offset_cal (
    input  logic         clk_word,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,

    // Burst reader
    input  logic         burst_ready,
    input  logic         burst_done,
    input  logic [31:0]  first_rise,
    input  logic [31:0]  first_fall,
    input  logic [31:0]  last_rise,
    input  logic [31:0]  last_fall,
    output logic         burst_request,
    output logic [2:0]   burst_pattern,
    output logic         burst_cal,

    // Trim codes, slicer i is the rising slicer of DQ i and 8 + i the falling one
    output logic         load_trim,
    output logic [47:0]  trim_rise,
    output logic [47:0]  trim_fall,

    output logic [15:0]  cal_fail,
    output logic         busy,
    output logic         done
);

    localparam logic [2:0] PATTERN_ZEROS = 3'd0;

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] SET      = 3'd1;
    localparam logic [2:0] REQUEST  = 3'd2;
    localparam logic [2:0] LISTEN   = 3'd3;
    localparam logic [2:0] EVALUATE = 3'd4;
    localparam logic [2:0] FINISH   = 3'd5;
    localparam logic [2:0] JUDGE    = 3'd6;

    // Probes: code 0 on every slicer, code 63, then six halvings
    localparam logic [3:0] PROBE_BOTTOM = 4'd0;
    localparam logic [3:0] PROBE_TOP    = 4'd1;
    localparam logic [3:0] PROBE_LAST   = 4'd7;

    logic [2:0]  state;
    logic [3:0]  probe;
    logic [5:0]  low         [16];
    logic [5:0]  high        [16];
    logic [5:0]  trim        [16];
    logic [3:0]  bottom_ones [16];
    logic [15:0] low_is_high;
    logic [15:0] failed;
    logic [15:0] decides_high;
    logic [15:0] burst_high;
    logic [3:0]  counted     [16];
    logic [3:0]  ones        [16];

    assign burst_pattern = PATTERN_ZEROS;
    assign burst_cal     = 1'b1;
    assign busy          = (state != IDLE);
    assign cal_fail      = failed;

    for (genvar s = 0; s < 8; s++) begin : slicer_codes
        assign trim_rise[s * 6 +: 6] = trim[s];
        assign trim_fall[s * 6 +: 6] = trim[8 + s];
    end

    // Count each slicer's ones in the burst
    // With the preamp inputs tied to Vref, a slicer that gives five or more ones of its
    // eight decisions is taken as deciding high.
    always_comb begin
        for (int s = 0; s < 16; s++) begin
            logic [7:0] decisions;
            decisions = (s < 8) ? {last_rise[s * 4 +: 4], first_rise[s * 4 +: 4]}
                                : {last_fall[(s - 8) * 4 +: 4], first_fall[(s - 8) * 4 +: 4]};
            ones[s] = '0;
            for (int i = 0; i < 8; i++) begin
                ones[s] = ones[s] + {3'd0, decisions[i]};
            end
            burst_high[s] = (ones[s] >= 4'd5);
        end
    end

    // Register the decisions, which JUDGE waits for

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            decides_high <= '0;
            for (int s = 0; s < 16; s++) counted[s] <= '0;
        end else begin
            decides_high <= burst_high;
            for (int s = 0; s < 16; s++) counted[s] <= ones[s];
        end
    end

    // Keep the code pair whose decisions differ
    logic [5:0] next_low  [16];
    logic [5:0] next_high [16];

    always_comb begin
        for (int s = 0; s < 16; s++) begin
            next_low[s]  = (decides_high[s] == low_is_high[s]) ? trim[s] : low[s];
            next_high[s] = (decides_high[s] == low_is_high[s]) ? high[s] : trim[s];
        end
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            probe         <= '0;
            burst_request <= 1'b0;
            load_trim     <= 1'b0;
            done          <= 1'b0;
            low_is_high   <= '0;
            failed        <= '0;
            for (int s = 0; s < 16; s++) begin
                low[s]         <= '0;
                high[s]        <= '0;
                trim[s]        <= 6'd32;
                bottom_ones[s] <= '0;
            end
        end else begin
            burst_request <= 1'b0;
            load_trim     <= 1'b0;
            done          <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            failed <= '0;
                            probe  <= PROBE_BOTTOM;
                            for (int s = 0; s < 16; s++) begin
                                trim[s] <= 6'd0;
                            end
                            load_trim <= 1'b1;
                            state     <= SET;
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
                            state <= JUDGE;
                        end
                    end

                    JUDGE: state <= EVALUATE;

                    EVALUATE: begin
                        for (int s = 0; s < 16; s++) begin
                            case (probe)
                                // Note where each slicer decides at the bottom code
                                PROBE_BOTTOM: begin
                                    bottom_ones[s] <= counted[s];
                                    low_is_high[s] <= decides_high[s];
                                    trim[s]        <= 6'd63;
                                end

                                // Fail a slicer that decides alike at both end codes, and
                                // leave it on the end code nearer balance
                                PROBE_TOP: begin
                                    low[s]  <= 6'd0;
                                    high[s] <= 6'd63;
                                    if (decides_high[s] == low_is_high[s]) begin
                                        failed[s] <= 1'b1;
                                        trim[s]   <= (distance(bottom_ones[s]) <= distance(counted[s]))
                                                     ? 6'd0 : 6'd63;
                                    end else begin
                                        trim[s] <= 6'd31;
                                    end
                                end

                                default: begin
                                    if (!failed[s]) begin
                                        low[s]  <= next_low[s];
                                        high[s] <= next_high[s];
                                        if (probe == PROBE_LAST) begin
                                            trim[s] <= next_high[s];
                                            if (next_low[s] == 6'd0 || next_high[s] == 6'd63) begin
                                                failed[s] <= 1'b1;
                                            end
                                        end else begin
                                            trim[s] <= 6'((7'(next_low[s]) + 7'(next_high[s])) >> 1);
                                        end
                                    end
                                end
                            endcase
                        end
                        load_trim <= 1'b1;
                        if (probe == PROBE_LAST) begin
                            state <= FINISH;
                        end else begin
                            probe <= probe + 4'd1;
                            state <= SET;
                        end
                    end

                    FINISH: begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Distance of a count of ones from four of eight
    function automatic logic [3:0] distance(input logic [3:0] count);
        return (count >= 4'd4) ? count - 4'd4 : 4'd4 - count;
    endfunction

endmodule
