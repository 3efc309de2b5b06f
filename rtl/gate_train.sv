// Gate training
`timescale 1ns / 1ps

module gate_train (
    input  logic         clk_word,
    input  logic         rst_n,
    input  logic         start,
    input  logic         frame,
    input  logic         abort,

    // Burst reader
    input  logic         burst_ready,
    input  logic         burst_done,
    input  logic [1:0]   burst_words,
    input  logic [31:0]  first_rise,
    input  logic [31:0]  first_fall,
    output logic         burst_request,
    output logic [2:0]   burst_pattern,

    // Gate placement
    output logic         load_gate,
    output logic [3:0]   gate_word_delay,
    output logic [2:0]   gate_ref_cycles,
    output logic [2:0]   gate_tap,
    output logic [5:0]   gate_length_cycles,

    // Framing
    output logic         load_frame,
    output logic [15:0]  start_rise,
    output logic [15:0]  start_fall,
    output logic [7:0]   bit0_fall,
    output logic [23:0]  bit_order,

    output logic         searching,
    output logic         busy,
    output logic         done,
    output logic         gate_timeout
);

    localparam logic [2:0] PATTERN_ONES = 3'd1;

    // The search gate is 63 T long, so that it holds a whole burst from far ahead of it.
    // The trained gate opens 9 steps before the last full position, 10 before the first that
    // loses the first preamble cycle, 1.35 to 1.58 ns ahead of the first DQS rising edge for taps of 150 to 165 ps,
    // and closes 12 T later, 1.55 to 1.78 ns after the last DQS falling edge.
    localparam logic [5:0] SEARCH_LENGTH = 6'd63;
    localparam logic [5:0] GATE_LENGTH   = 6'd12;
    localparam logic [9:0]  OPEN_MARGIN  = 10'd9;

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] SET      = 3'd1;
    localparam logic [2:0] REQUEST  = 3'd2;
    localparam logic [2:0] LISTEN   = 3'd3;
    localparam logic [2:0] EVALUATE = 3'd4;
    localparam logic [2:0] FINISH   = 3'd5;
    localparam logic [2:0] JUDGE    = 3'd6;

    localparam logic [1:0] FIRST  = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] FRAME  = 2'd2;

    logic [2:0]  state;
    logic [1:0]  phase;
    logic [9:0]  low;
    logic [3:0]  search_bit;
    logic [9:0]  position;
    logic [5:0]  length;
    logic        full_pass;

    logic [9:0]  next_low;

    // Find the last full position one bit at a time, from the most significant
    // The first position that loses the first preamble cycle is the next one.
    assign next_low = full_pass ? position : low;

    // Register the burst's verdict, which JUDGE waits for
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) full_pass <= 1'b0;
        else        full_pass <= (burst_words >= 2'd2);
    end

    assign gate_word_delay    = position[9:6];
    assign gate_ref_cycles    = position[5:3];
    assign gate_tap           = position[2:0];
    assign gate_length_cycles = length;
    assign burst_pattern      = PATTERN_ONES;
    assign busy               = (state != IDLE);
    assign searching          = busy && (phase != FRAME);

    // Frame each slicer on the ones pattern
    // DQ is low before the burst, so a slicer's leading zeros in its first word are its
    // preamble samples, and the first one of the two interleaved slicers is bit 0.
    logic [15:0] next_start_rise;
    logic [15:0] next_start_fall;
    logic [7:0]  next_bit0_fall;
    logic [23:0] next_bit_order;

    function automatic logic [2:0] leading_zeros(input logic [3:0] samples);
        if (samples[0])      return 3'd0;
        else if (samples[1]) return 3'd1;
        else if (samples[2]) return 3'd2;
        else if (samples[3]) return 3'd3;
        else                 return 3'd4;
    endfunction

    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            logic [2:0] zeros_rise;
            logic [2:0] zeros_fall;
            logic [3:0] first_one;
            zeros_rise = leading_zeros(first_rise[dq * 4 +: 4]);
            zeros_fall = leading_zeros(first_fall[dq * 4 +: 4]);
            next_start_rise[dq * 2 +: 2] = (zeros_rise > 3'd3) ? 2'd3 : zeros_rise[1:0];
            next_start_fall[dq * 2 +: 2] = (zeros_fall > 3'd3) ? 2'd3 : zeros_fall[1:0];
            next_bit0_fall[dq] = (zeros_fall < zeros_rise);
            first_one = next_bit0_fall[dq] ? {zeros_fall, 1'b1} : {zeros_rise, 1'b0};

            // Bit 0 is sampled by the edge that began bit -m, with edge 1 the first
            // preamble rising edge and bit 0 beginning at edge 5.
            next_bit_order[dq * 3 +: 3] = (first_one > 4'd4) ? 3'd0 : 3'd4 - first_one[2:0];
        end
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            phase         <= FIRST;
            low           <= '0;
            search_bit    <= '0;
            position      <= '0;
            length        <= GATE_LENGTH;
            burst_request <= 1'b0;
            load_gate     <= 1'b0;
            load_frame    <= 1'b0;
            start_rise    <= '0;
            start_fall    <= '0;
            bit0_fall     <= '0;
            bit_order     <= '0;
            done          <= 1'b0;
            gate_timeout  <= 1'b0;
        end else begin
            burst_request <= 1'b0;
            load_gate     <= 1'b0;
            load_frame    <= 1'b0;
            done          <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    // Clear the start counts, then probe from the earliest position,
                    // or at the trained one when only framing
                    IDLE: begin
                        if (start || frame) begin
                            start_rise   <= '0;
                            start_fall   <= '0;
                            bit0_fall    <= '0;
                            load_frame   <= 1'b1;
                            if (start) begin
                                gate_timeout <= 1'b0;
                                phase        <= FIRST;
                                position     <= '0;
                                length       <= SEARCH_LENGTH;
                                low          <= '0;
                                search_bit   <= 4'd9;
                                load_gate    <= 1'b1;
                            end else begin
                                phase <= FRAME;
                            end
                            state <= SET;
                        end
                    end

                    // Let the registers take the new codes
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
                        case (phase)
                            // Give up cleanly when the earliest gate sees no whole burst
                            FIRST: begin
                                if (!full_pass) begin
                                    gate_timeout <= 1'b1;
                                    state        <= FINISH;
                                end else begin
                                    phase     <= SEARCH;
                                    position  <= 10'd512;
                                    load_gate <= 1'b1;
                                    state     <= SET;
                                end
                            end

                            // Keep each bit that still passes the whole burst
                            SEARCH: begin
                                low <= next_low;
                                if (search_bit == 4'd0) begin
                                    if (next_low < OPEN_MARGIN) begin
                                        gate_timeout <= 1'b1;
                                        position     <= '0;
                                    end else begin
                                        position <= next_low - OPEN_MARGIN;
                                    end
                                    length <= GATE_LENGTH;
                                    phase  <= FRAME;
                                end else begin
                                    position   <= next_low | (10'd1 << (search_bit - 4'd1));
                                    search_bit <= search_bit - 4'd1;
                                end
                                load_gate <= 1'b1;
                                state     <= SET;
                            end

                            // Set each demux4's start count from its preamble samples
                            default: begin
                                if (burst_words == 2'd0) begin
                                    gate_timeout <= 1'b1;
                                end else begin
                                    start_rise <= next_start_rise;
                                    start_fall <= next_start_fall;
                                    bit0_fall  <= next_bit0_fall;
                                    bit_order  <= next_bit_order;
                                    load_frame <= 1'b1;
                                end
                                state <= FINISH;
                            end
                        endcase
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
