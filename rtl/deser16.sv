// Burst reader and 8:16 read FIFO
`timescale 1ns / 1ps

module deser16 (
    input  logic         clk_word,
    input  logic         rst_n,
    input  logic         rclk200,
    input  logic [31:0]  data_rise,
    input  logic [31:0]  data_fall,

    input  logic         burst_request,
    input  logic [2:0]   burst_pattern,
    input  logic         burst_cal,
    input  logic [3:0]   gate_word_delay,
    input  logic [2:0]   gate_ref_cycles,
    input  logic [2:0]   gate_tap,
    input  logic [5:0]   gate_length_cycles,
    input  logic [7:0]   bit0_fall,

    output logic         ready,
    output logic         read_request,
    output logic [2:0]   read_pattern,
    output logic         cal,
    output logic         gate_start,

    output logic         burst_done,
    output logic [1:0]   burst_words,
    output logic [31:0]  first_rise,
    output logic [31:0]  first_fall,
    output logic [31:0]  last_rise,
    output logic [31:0]  last_fall,
    output logic [127:0] read_word,
    output logic         read_valid,
    output logic         quiet
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] DELAY   = 3'd1;
    localparam logic [2:0] WAIT    = 3'd2;
    localparam logic [2:0] COLLECT = 3'd3;
    localparam logic [2:0] DONE    = 3'd4;

    // Write side, rclk200
    // Every rclk200 rising edge carries a word that the demux4 loaded two samples earlier.
    // The FIFO has no full check: one burst is in flight at a time, a burst gives at most
    // three rclk200 edges, and the reader empties the FIFO after every burst.
    // rst_n resets this side directly, since rclk200 is stopped whenever reset is released.
    logic [63:0] fifo_memory [4];
    logic [2:0]  write_binary;
    logic [2:0]  write_gray;

    always_ff @(posedge rclk200 or negedge rst_n) begin
        if (!rst_n) begin
            write_binary <= '0;
            write_gray   <= '0;
        end else begin
            write_binary <= write_binary + 3'd1;
            write_gray   <= (write_binary + 3'd1) ^ ((write_binary + 3'd1) >> 1);
        end
    end

    always_ff @(posedge rclk200) begin
        fifo_memory[write_binary[1:0]] <= {data_rise, data_fall};
    end

    // Synchronise the write pointer
    logic [2:0] write_gray_meta;
    logic [2:0] write_gray_sync;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            write_gray_meta <= '0;
            write_gray_sync <= '0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_sync <= write_gray_meta;
        end
    end

    // Read side, clk_word
    logic [2:0] read_binary;
    logic [2:0] read_gray;
    logic       fifo_empty;

    assign read_gray  = read_binary ^ (read_binary >> 1);
    assign fifo_empty = (read_gray == write_gray_sync);

    // Burst sequence
    logic [2:0]  state;
    logic [5:0]  count;
    logic [3:0]  close_words;

    // Count the word clocks from gate_start until the gate has surely closed and the
    // pointer synchroniser has caught up.
    assign close_words = 4'(({3'd0, gate_ref_cycles, 3'd0} + {6'd0, gate_tap}
                            + {gate_length_cycles, 3'd0}) >> 6) + 4'd4;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            count        <= '0;
            read_request <= 1'b0;
            read_pattern <= '0;
            cal          <= 1'b0;
            gate_start   <= 1'b0;
            burst_done   <= 1'b0;
            burst_words  <= '0;
            read_binary  <= '0;
            first_rise   <= '0;
            first_fall   <= '0;
            last_rise    <= '0;
            last_fall    <= '0;
        end else begin
            read_request <= 1'b0;
            gate_start   <= 1'b0;
            burst_done   <= 1'b0;

            case (state)
                IDLE: begin
                    if (burst_request) begin
                        read_request <= 1'b1;
                        read_pattern <= burst_pattern;
                        cal          <= burst_cal;
                        count        <= {2'd0, gate_word_delay};
                        state        <= DELAY;
                    end
                end

                DELAY: begin
                    if (count == 6'd0) begin
                        gate_start <= 1'b1;
                        count      <= {2'd0, close_words};
                        state      <= WAIT;
                    end else begin
                        count <= count - 6'd1;
                    end
                end

                WAIT: begin
                    if (count == 6'd0) begin
                        burst_words <= '0;
                        first_rise  <= '0;
                        first_fall  <= '0;
                        state       <= COLLECT;
                    end else begin
                        count <= count - 6'd1;
                    end
                end

                // Take the last word straight from q, which holds still once the gate
                // has closed, and empty the FIFO, keeping its first word.
                // The paths from data_rise and data_fall into last_rise and last_fall are
                // static when sampled here and are constrained as false paths.
                COLLECT: begin
                    last_rise <= data_rise;
                    last_fall <= data_fall;
                    if (fifo_empty) begin
                        state <= DONE;
                    end else begin
                        if (burst_words == 2'd0) begin
                            first_rise <= fifo_memory[read_binary[1:0]][63:32];
                            first_fall <= fifo_memory[read_binary[1:0]][31:0];
                        end
                        if (burst_words != 2'd3) begin
                            burst_words <= burst_words + 2'd1;
                        end
                        read_binary <= read_binary + 3'd1;
                    end
                end

                DONE: begin
                    burst_done <= 1'b1;
                    state      <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign ready = (state == IDLE) && !burst_done;

    // Flag the strobe lines free of any burst
    // COLLECT starts at least two word clocks after the retimed gate has closed, and a burst's
    // last edge leaves the slave, spine and deskew lines about 3 ns after the gate. A word clock
    // with a request pending is not quiet, so a code step leaves at least 30 ns before the next
    // burst's first strobe edge.
    assign quiet = (state == COLLECT) || (state == DONE) || ((state == IDLE) && !burst_request);

    // Interleave each DQ's samples in time order
    // The rising slicer takes bits 0, 2, 4 ... unless bit 0 fell to the falling slicer.
    logic [127:0] burst_bits;

    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            for (int i = 0; i < 8; i++) begin
                logic rise_sample;
                logic fall_sample;
                rise_sample = (i < 4) ? first_rise[dq * 4 + i] : last_rise[dq * 4 + i - 4];
                fall_sample = (i < 4) ? first_fall[dq * 4 + i] : last_fall[dq * 4 + i - 4];
                burst_bits[dq * 16 + 2 * i]     = bit0_fall[dq] ? fall_sample : rise_sample;
                burst_bits[dq * 16 + 2 * i + 1] = bit0_fall[dq] ? rise_sample : fall_sample;
            end
        end
    end

    // Present each burst seen
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            read_word  <= '0;
            read_valid <= 1'b0;
        end else begin
            read_valid <= 1'b0;
            if (state == DONE && burst_words != 2'd0) begin
                read_word  <= burst_bits;
                read_valid <= 1'b1;
            end
        end
    end

endmodule
