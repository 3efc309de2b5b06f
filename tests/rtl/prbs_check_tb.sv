// PRBS7 checker unit test
`timescale 1ns / 1ps

module prbs_check_tb;

    logic         clk_word = 1'b0;
    logic         rst_n;
    logic         clear;
    logic         word_valid;
    logic [127:0] word;
    logic [15:0]  errors;
    logic         locked;

    prbs_check dut (.*);

    always #5 clk_word = ~clk_word;

    // PRBS7 generators, one seed a DQ
    logic [6:0] generator [8];
    integer     failures = 0;
    integer     cases = 0;

    function automatic logic [15:0] next_word(input integer dq);
        logic [15:0] bits;
        for (int i = 0; i < 16; i++) begin
            bits[i] = generator[dq][6] ^ generator[dq][5];
            generator[dq] = {generator[dq][5:0], bits[i]};
        end
        return bits;
    endfunction

    task automatic restart();
        for (int dq = 0; dq < 8; dq++) generator[dq] = 7'(dq * 13 + 1);
        @(negedge clk_word);
        clear = 1'b1;
        @(negedge clk_word);
        clear = 1'b0;
    endtask

    // Send words, with one DQ stuck or one bit flipped in one word
    task automatic send(input integer words, input integer stuck_dq, input logic stuck_level,
                        input integer flip_word, input integer flip_bit);
        for (int w = 0; w < words; w++) begin
            @(negedge clk_word);
            for (int dq = 0; dq < 8; dq++) begin
                word[dq * 16 +: 16] = next_word(dq);
                if (dq == stuck_dq) word[dq * 16 +: 16] = {16{stuck_level}};
            end
            if (w == flip_word) word[flip_bit] = ~word[flip_bit];
            word_valid = 1'b1;
            @(negedge clk_word);
            word_valid = 1'b0;
        end

        // Wait out the two registered stages of the count
        repeat (3) @(negedge clk_word);
    endtask

    task automatic expect_result(input string name, input integer low, input integer high,
                                 input logic expected_lock);
        cases = cases + 1;
        if (errors >= low && errors <= high && locked == expected_lock) begin
            $display("prbs_check: %s passed, %0d errors, locked %0d", name, errors, locked);
        end else begin
            failures = failures + 1;
            $display("prbs_check: %s FAILED, %0d errors (expected %0d to %0d), locked %0d",
                     name, errors, low, high, locked);
        end
    endtask

    initial begin
        rst_n      = 1'b0;
        clear      = 1'b0;
        word_valid = 1'b0;
        word       = '0;
        repeat (3) @(posedge clk_word);
        #1 rst_n = 1'b1;

        // Count nothing on a clean stream of 127 bits and more a DQ
        restart();
        send(20, -1, 1'b0, -1, 0);
        expect_result("clean stream", 0, 0, 1'b1);

        // Count one flipped bit once
        restart();
        send(10, -1, 1'b0, 6, 3 * 16 + 9);
        expect_result("one flipped bit", 1, 1, 1'b1);

        // Count a stuck-low DQ, 16 errors a word after its first seven zeros
        restart();
        send(10, 5, 1'b0, -1, 0);
        expect_result("stuck-low DQ5", 150, 160, 1'b0);

        // Count a stuck-high DQ, from its eighth one on
        restart();
        send(10, 2, 1'b1, -1, 0);
        expect_result("stuck-high DQ2", 150, 160, 1'b0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
