// Vref training
`timescale 1ns / 1ps

module vref_train (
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

    // Vref codes
    output logic         load_vref,
    output logic [47:0]  vref_code,

    output logic [7:0]   vref_fail,
    output logic         busy,
    output logic         done
);

    localparam logic [2:0] PATTERN_ZEROS = 3'd0;
    localparam logic [2:0] PATTERN_ONES  = 3'd1;

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] SET      = 3'd1;
    localparam logic [2:0] REQUEST  = 3'd2;
    localparam logic [2:0] LISTEN   = 3'd3;
    localparam logic [2:0] EVALUATE = 3'd4;
    localparam logic [2:0] FINISH   = 3'd5;

    // Twelve probes, alternating zeros for the window's bottom and ones for its top
    localparam logic [3:0] PROBE_LAST = 4'd11;

    logic [2:0] state;
    logic [3:0] probe;
    logic [5:0] bottom_low  [8];
    logic [5:0] bottom_high [8];
    logic [5:0] top_low     [8];
    logic [5:0] top_high    [8];
    logic [5:0] code        [8];
    logic [7:0] zeros_pass;
    logic [7:0] ones_pass;

    assign burst_pattern = probe[0] ? PATTERN_ONES : PATTERN_ZEROS;
    assign busy          = (state != IDLE);

    for (genvar dq = 0; dq < 8; dq++) begin : dq_codes
        assign vref_code[dq * 6 +: 6] = code[dq];
    end

    // Judge the middle six samples of each slicer
    // The first and last samples are left out, so that a start count one off while the
    // sampling phase is still untrained reads no preamble or postamble sample.
    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            logic [5:0] rise_samples;
            logic [5:0] fall_samples;
            rise_samples = {last_rise[dq * 4 +: 3], first_rise[dq * 4 + 1 +: 3]};
            fall_samples = {last_fall[dq * 4 +: 3], first_fall[dq * 4 + 1 +: 3]};
            zeros_pass[dq] = (rise_samples == 6'b000000) && (fall_samples == 6'b000000);
            ones_pass[dq]  = (rise_samples == 6'b111111) && (fall_samples == 6'b111111);
        end
    end

    // Narrow the searches
    // Zeros read as zeros from the window's bottom upward, ones as ones from its top down.
    logic [5:0] next_bottom_low  [8];
    logic [5:0] next_bottom_high [8];
    logic [5:0] next_top_low     [8];
    logic [5:0] next_top_high    [8];

    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            next_bottom_low[dq]  = bottom_low[dq];
            next_bottom_high[dq] = bottom_high[dq];
            next_top_low[dq]     = top_low[dq];
            next_top_high[dq]    = top_high[dq];
            if (!probe[0]) begin
                if (zeros_pass[dq]) next_bottom_high[dq] = code[dq];
                else                next_bottom_low[dq]  = code[dq];
            end else begin
                if (ones_pass[dq]) next_top_low[dq]  = code[dq];
                else               next_top_high[dq] = code[dq];
            end
        end
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            probe         <= '0;
            burst_request <= 1'b0;
            load_vref     <= 1'b0;
            done          <= 1'b0;
            vref_fail     <= '0;
            for (int dq = 0; dq < 8; dq++) begin
                bottom_low[dq]  <= '0;
                bottom_high[dq] <= '0;
                top_low[dq]     <= '0;
                top_high[dq]    <= '0;
                code[dq]        <= 6'd32;
            end
        end else begin
            burst_request <= 1'b0;
            load_vref     <= 1'b0;
            done          <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    // Start both searches over the whole ladder
                    IDLE: begin
                        if (start) begin
                            vref_fail <= '0;
                            probe     <= '0;
                            for (int dq = 0; dq < 8; dq++) begin
                                bottom_low[dq]  <= 6'd0;
                                bottom_high[dq] <= 6'd63;
                                top_low[dq]     <= 6'd0;
                                top_high[dq]    <= 6'd63;
                                code[dq]        <= 6'd31;
                            end
                            load_vref <= 1'b1;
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
                            state <= EVALUATE;
                        end
                    end

                    EVALUATE: begin
                        for (int dq = 0; dq < 8; dq++) begin
                            bottom_low[dq]  <= next_bottom_low[dq];
                            bottom_high[dq] <= next_bottom_high[dq];
                            top_low[dq]     <= next_top_low[dq];
                            top_high[dq]    <= next_top_high[dq];

                            // Set the centre of the window, or flag an empty one
                            if (probe == PROBE_LAST) begin
                                code[dq] <= 6'((7'(next_bottom_high[dq]) + 7'(next_top_low[dq])) >> 1);
                                vref_fail[dq] <= (next_top_low[dq] < next_bottom_high[dq]);
                            end else if (probe[0]) begin
                                code[dq] <= 6'((7'(next_bottom_low[dq]) + 7'(next_bottom_high[dq])) >> 1);
                            end else begin
                                code[dq] <= 6'((7'(next_top_low[dq]) + 7'(next_top_high[dq])) >> 1);
                            end
                        end
                        load_vref <= 1'b1;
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

endmodule
