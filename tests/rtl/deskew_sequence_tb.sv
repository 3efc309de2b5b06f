// Deskew training sequence unit test
`timescale 1ns / 1ps

module deskew_sequence_tb;

    logic         clk_word = 1'b0;
    logic         rst_n;
    logic         start = 1'b0;
    logic         abort = 1'b0;
    logic [4:0]   deskew_limit = 5'd31;
    logic         burst_ready = 1'b0;
    logic         burst_done = 1'b0;
    logic [31:0]  first_rise = '0;
    logic [31:0]  first_fall = '0;
    logic [31:0]  last_rise = '0;
    logic [31:0]  last_fall = '0;
    logic         burst_request;
    logic [2:0]   burst_pattern;
    logic         load_deskew;
    logic [2:0]   coarse_tap;
    logic [39:0]  deskew_code;
    logic [23:0]  phase_rise;
    logic [23:0]  phase_fall;
    logic [15:0]  deskew_flag;
    logic         busy;
    logic         done;

    deskew_train dut (.*);

    always #5 clk_word = ~clk_word;

    integer failures = 0;
    integer cases = 0;

    task automatic expect_true(input string name, input bit condition);
        cases = cases + 1;
        if (!condition) failures = failures + 1;
        $display("deskew_sequence: %s: %s", name, condition ? "pass" : "FAIL");
    endtask

    // Reference PRBS7 by its recurrence x[n] = x[n-7] ^ x[n-6], the DRAM's seed 0x7f ^ 19 i
    // holding x[-7] in its bit 6 and x[-1] in its bit 0
    function automatic logic [31:0] reference_bits(input integer dq);
        logic [38:0] x;
        logic [6:0] seed;
        seed = 7'h7f ^ 7'(dq * 19);
        for (int i = 0; i < 7; i++) x[i] = seed[6 - i];
        for (int n = 7; n < 39; n++) x[n] = x[n - 7] ^ x[n - 6];
        return x[38:7];
    endfunction

    // Bit of the reference burst at an index, low outside the burst
    function automatic logic burst_bit(input logic [31:0] bits, input integer index);
        if (index < 0 || index > 15) return 1'b0;
        return bits[index];
    endfunction

    // Drive every DQ's samples as alignment 3 reads them, bit 2i (rising) and 2i + 1 (falling)
    task automatic drive_samples(input integer shift);
        for (int dq = 0; dq < 8; dq++) begin
            logic [31:0] bits;
            bits = reference_bits(dq);
            for (int i = 0; i < 8; i++) begin
                if (i < 4) begin
                    first_rise[dq * 4 + i] = burst_bit(bits, 2 * i + shift);
                    first_fall[dq * 4 + i] = burst_bit(bits, 2 * i + 1 + shift);
                end else begin
                    last_rise[dq * 4 + i - 4] = burst_bit(bits, 2 * i + shift);
                    last_fall[dq * 4 + i - 4] = burst_bit(bits, 2 * i + 1 + shift);
                end
            end
        end
    endtask

    initial begin
        logic [22:0] run;
        logic [22:0] second;
        logic [31:0] bits;
        bit          all_equal;

        rst_n = 1'b0;
        #20;
        @(negedge clk_word);
        rst_n = 1'b1;

        // Check the sequence against the recurrence over two bursts
        all_equal = 1'b1;
        for (int dq = 0; dq < 8; dq++) begin
            bits   = reference_bits(dq);
            run    = dut.run_sequence(dut.training_seed(dq));
            second = dut.run_sequence(run[22:16]);
            if (run[15:0] != bits[15:0] || second[15:0] != bits[31:16]) all_equal = 1'b0;
        end
        expect_true("two bursts of every DQ's sequence follow x^7 + x^6 + 1 from its seed", all_equal);

        // Check the alignment pick on known vectors
        expect_true("no alignment matched", dut.earliest_alignment(7'b0000000) == 4'b0000);
        expect_true("earliest of alignments 2 and 4", dut.earliest_alignment(7'b0010100) == 4'b1010);
        expect_true("alignment 6 alone", dut.earliest_alignment(7'b1000000) == 4'b1110);

        // Seed the sequence as a deskew training starts, and hold the first burst back
        @(negedge clk_word);
        start = 1'b1;
        @(negedge clk_word);
        start = 1'b0;
        repeat (3) @(negedge clk_word);
        expect_true("a training burst is requested as pattern 7", burst_pattern == 3'd7);

        // Match the samples of the first burst at alignment 3 only
        drive_samples(0);
        #1;
        all_equal = 1'b1;
        for (int slicer = 0; slicer < 16; slicer++)
            if (dut.match_now[slicer][3] !== 1'b1) all_equal = 1'b0;
        expect_true("every slicer matches at alignment 3", all_equal);
        all_equal = 1'b1;
        for (int slicer = 0; slicer < 16; slicer++)
            if (dut.match_now[slicer][2] !== 1'b0 || dut.match_now[slicer][4] !== 1'b0) all_equal = 1'b0;
        expect_true("no slicer matches one bit either side", all_equal);

        // Read the samples one bit late, with bit 16 the low postamble
        drive_samples(1);
        #1;
        all_equal = 1'b1;
        for (int slicer = 0; slicer < 16; slicer++)
            if (dut.match_now[slicer][4] !== 1'b1 || dut.match_now[slicer][3] !== 1'b0) all_equal = 1'b0;
        expect_true("samples one bit late match at alignment 4 alone", all_equal);

        // Flip one sample of DQ5's falling slicer
        drive_samples(0);
        last_fall[5 * 4 + 2] = ~last_fall[5 * 4 + 2];
        #1;
        expect_true("a flipped sample fails its slicer", dut.match_now[13] == 7'b0000000);
        expect_true("a flipped sample leaves the rising slicer", dut.match_now[5][3] === 1'b1);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
