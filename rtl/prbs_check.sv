// PRBS7 checker
`timescale 1ns / 1ps

module prbs_check (
    input  logic         clk_word,
    input  logic         rst_n,
    input  logic         clear,
    input  logic         word_valid,
    input  logic [127:0] word,

    output logic [15:0]  errors,
    output logic         locked
);

    // Check each DQ on its own
    // A DQ locks on a word of 16 bits that all follow x^7 + x^6 + 1 from the bits before them,
    // and then runs its own generator, so that one flipped bit counts once. Until it locks,
    // every bit that ends seven zeros in a row counts as an error, since a stuck-low DQ would
    // otherwise satisfy the recurrence and read error-free. Eight ones in a row, which PRBS7
    // never sends either, count alike, so that a stuck-high DQ reads errors as well.
    logic [7:0]  dq_locked;
    logic [4:0]  dq_errors [8];

    for (genvar dq = 0; dq < 8; dq++) begin : lane
        logic [15:0] received;
        logic [16:0] received_history;
        logic [22:0] generated;
        logic [15:0] mismatch;
        logic [15:0] follows;
        logic [15:0] zero_run;
        logic [15:0] one_run;
        logic [15:0] error_bits;
        logic [4:0]  word_errors;
        logic [6:0]  history;
        logic [5:0]  zeros_before;
        logic [6:0]  ones_before;
        logic        lane_locked;

        assign received = word[dq * 16 +: 16];
        assign dq_locked[dq] = lane_locked;

        // Predict each bit from the received bits and from the free-running generator
        // Bit i of the histories is bit i - 7 of the word.
        assign received_history = {received[9:0], history};
        assign generated[6:0] = history;

        for (genvar i = 0; i < 16; i++) begin : bit_check
            assign follows[i]       = received[i] == (received_history[i] ^ received_history[i + 1]);
            assign generated[i + 7] = generated[i] ^ generated[i + 1];
            assign mismatch[i]      = received[i] != generated[i + 7];
        end

        // Mark each bit that ends seven zeros or eight ones in a row
        logic [21:0] zero_history;
        logic [22:0] one_history;

        assign zero_history = {~received, zeros_before};
        assign one_history  = {received, ones_before};

        for (genvar i = 0; i < 16; i++) begin : run_check
            assign zero_run[i] = &zero_history[i + 6 -: 7];
            assign one_run[i]  = &one_history[i + 7 -: 8];
        end

        assign error_bits  = lane_locked ? mismatch : (zero_run | one_run);
        assign word_errors = popcount(error_bits);

        always_ff @(posedge clk_word or negedge rst_n) begin
            if (!rst_n) begin
                history      <= '0;
                zeros_before <= '0;
                ones_before  <= '0;
                lane_locked  <= 1'b0;
            end else if (clear) begin
                history      <= '0;
                zeros_before <= '0;
                ones_before  <= '0;
                lane_locked  <= 1'b0;
            end else if (word_valid) begin
                history      <= lane_locked ? generated[22:16] : received[15:9];
                zeros_before <= ~received[15:10];
                ones_before  <= received[15:9];

                // Lock on a clean word, drop lock on a word with more than four errors
                if (!lane_locked) begin
                    lane_locked <= (&follows) && (zero_run == 16'd0) && (one_run == 16'd0);
                end else if (word_errors > 5'd4) begin
                    lane_locked <= 1'b0;
                end
            end
        end

        // Register the word's count, summed over the byte one clock later
        always_ff @(posedge clk_word or negedge rst_n) begin
            if (!rst_n)              dq_errors[dq] <= '0;
            else if (clear)          dq_errors[dq] <= '0;
            else                     dq_errors[dq] <= word_valid ? word_errors : 5'd0;
        end
    end

    // Sum the byte's errors, registered
    logic [7:0]  byte_errors;
    logic [16:0] total;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            byte_errors <= '0;
        end else if (clear) begin
            byte_errors <= '0;
        end else begin
            byte_errors <= ({3'd0, dq_errors[0]} + {3'd0, dq_errors[1]})
                           + ({3'd0, dq_errors[2]} + {3'd0, dq_errors[3]})
                           + ({3'd0, dq_errors[4]} + {3'd0, dq_errors[5]})
                           + ({3'd0, dq_errors[6]} + {3'd0, dq_errors[7]});
        end
    end

    // Count, saturating
    assign total = {1'b0, errors} + {9'd0, byte_errors};

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)        errors <= '0;
        else if (clear)    errors <= '0;
        else if (total[16]) errors <= 16'hffff;
        else               errors <= total[15:0];
    end

    assign locked = &dq_locked;

    function automatic logic [4:0] popcount(input logic [15:0] bits);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 16; i++) count = count + {4'd0, bits[i]};
        return count;
    endfunction

endmodule
