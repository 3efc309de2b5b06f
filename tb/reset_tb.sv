// Reset test of the training logic
`timescale 1ns / 1ps

module reset_tb;

    // Drive every input to a known level
    logic         clk_word       = 1'b0;
    logic         rst_n          = 1'b0;
    logic         rclk200        = 1'b0;
    logic [5:0]   reg_address    = '0;
    logic         reg_write      = 1'b0;
    logic [15:0]  reg_write_data = '0;
    logic         train_start    = 1'b0;
    logic [31:0]  data_rise      = '0;
    logic [31:0]  data_fall      = '0;
    logic         pd_early       = 1'b0;
    logic         pd_decided     = 1'b0;

    logic [15:0]  reg_read_data;
    logic         train_done;
    logic         train_busy;
    logic         dll_locked;
    logic         dll_range_error;
    logic         gate_timeout;
    logic [15:0]  cal_fail;
    logic [15:0]  deskew_flag;
    logic         step_timeout;
    logic         read_request;
    logic [2:0]   read_pattern;
    logic         cal;
    logic         gate_start;
    logic [2:0]   gate_ref_cycles;
    logic [2:0]   gate_tap;
    logic [5:0]   gate_length_cycles;
    logic         gate_search;
    logic [5:0]   dll_code;
    logic [2:0]   coarse_tap;
    logic [47:0]  vref_code;
    logic [39:0]  deskew_code;
    logic [47:0]  trim_rise;
    logic [47:0]  trim_fall;
    logic [23:0]  phase_rise;
    logic [23:0]  phase_fall;
    logic [15:0]  start_rise;
    logic [15:0]  start_fall;
    logic [5:0]   slave_code;
    logic [127:0] read_word;
    logic         read_valid;
    logic [15:0]  prbs_errors;
    logic         prbs_locked;

    levar_logic dut (.*);

    // Word clock, 100 MHz
    always #5 clk_word = ~clk_word;

    // Gather every output bit
    logic [497:0] outputs;

    assign outputs = {reg_read_data, train_done, train_busy, dll_locked, dll_range_error,
                      gate_timeout, cal_fail, deskew_flag, step_timeout, read_request,
                      read_pattern, cal, gate_start, gate_ref_cycles, gate_tap,
                      gate_length_cycles, gate_search, dll_code, coarse_tap, vref_code, deskew_code,
                      trim_rise, trim_fall, phase_rise, phase_fall, start_rise, start_fall,
                      slave_code, read_word, read_valid, prbs_errors, prbs_locked};

    integer unknown;

    initial begin
        $display("reset: holding rst_n low for 5 word clocks");
        repeat (5) @(posedge clk_word);

        // Release reset just after a rising edge, so the logic leaves it on the next one
        #1 rst_n = 1'b1;
        $display("reset: released at %0d ns, running 8 word clocks", $time);
        repeat (8) @(posedge clk_word);
        #1;

        // Count outputs at X or Z, reading each register address as well
        unknown = 0;
        for (int i = 0; i < $bits(outputs); i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown = unknown + 1;
        end
        for (int address = 0; address < 64; address++) begin
            reg_address = 6'(address);
            #1;
            for (int i = 0; i < 16; i++) begin
                if (reg_read_data[i] === 1'bx || reg_read_data[i] === 1'bz) begin
                    $display("reset: register 0x%02h bit %0d unknown", address, i);
                    unknown = unknown + 1;
                end
            end
        end
        $display("reset: %0d output bits checked and 64 register addresses read",
                 $bits(outputs));
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
