// LEVAR training logic
`timescale 1ns / 1ps

module levar_logic (
    // Clocks and reset
    // clk_word is the 100 MHz word clock (reference / 8). rclk200 is the byte's strobe-derived
    // 200 MHz clock, which runs only inside bursts. rst_n asserts asynchronously and is released
    // synchronously to clk_word.
    input  logic         clk_word,
    input  logic         rst_n,
    input  logic         rclk200,

    // Register port, clk_word
    // A write takes effect at the clk_word edge where reg_write is high. reg_read_data is
    // combinational on reg_address. train_start (a one-cycle pulse) starts training, as does
    // the start bit of the control register.
    input  logic [5:0]   reg_address,
    input  logic         reg_write,
    input  logic [15:0]  reg_write_data,
    output logic [15:0]  reg_read_data,
    input  logic         train_start,

    // Training status, clk_word
    // Bit i of cal_fail and deskew_flag is the rising slicer of DQ i, bit 8 + i its falling slicer.
    output logic         train_done,
    output logic         train_busy,
    output logic         dll_locked,
    output logic         dll_range_error,
    output logic         gate_timeout,
    output logic [15:0]  cal_fail,
    output logic [15:0]  deskew_flag,
    output logic         step_timeout,

    // Read requests to the DRAM side, clk_word
    // read_request is a one-cycle pulse, with read_pattern and cal valid in the same cycle and
    // held until the burst's data is read. One BL16 burst is in flight at a time.
    // read_pattern: 0 all zeros, 1 all ones, 2 clock 1010 (bit 0 is 1), 3 pairs 1100
    // (bits 0 and 1 are 1), 4 PRBS7 (x^7 + x^6 + 1, one sequence per DQ continued from burst to
    // burst), 5 clock 1010 on DQ0, 2, 4 and 6 with the odd DQ low, 6 clock 1010 on DQ1, 3, 5
    // and 7 with the even DQ low, 7 training PRBS7 (x^7 + x^6 + 1 from the seed 0x7f ^ 19 i on
    // DQ i, 7 bits wide, restarted on the first pattern 7 burst after a burst of another
    // pattern and continued from burst to burst). DQ is low (0 V) in the static low and the
    // preamble before every burst and in the postamble. Training uses 0, 1, 5, 6 and 7, and 4
    // for PRBS checking.
    // cal ties the preamp inputs to Vref while offset calibration runs.
    output logic         read_request,
    output logic [2:0]   read_pattern,
    output logic         cal,

    // Gate retiming, clk_word, to the retimer on the 800 MHz reference
    // gate_start is a one-cycle pulse. Let E be the clk_word rising edge at which the retimer
    // samples it high (the edge that ends the cycle in which it is high). The gate opens at
    // E + gate_ref_cycles * T + gate_tap * t and closes gate_length_cycles * T after it opens,
    // where T = 1.25 ns is the reference period and t is one master-line tap (about T/8).
    // gate_start is high W + 1 word clocks after read_request, W being the trained word delay
    // (register 0x06). gate_ref_cycles, gate_tap and gate_length_cycles are static from
    // gate_start until the gate has closed. Gate training opens a 63 T gate from the first
    // word clock on, so the first preamble rising edge must reach the gate 12 to 75 ns after
    // the edge that samples read_request. Training completes only at the shorter latencies of
    // this window. At long latencies inside it the deskew step times out and training ends
    // unfinished, because its time-out counts word clocks.
    output logic         gate_start,
    output logic [2:0]   gate_ref_cycles,
    output logic [2:0]   gate_tap,
    output logic [5:0]   gate_length_cycles,

    // Strobe receiver's idle offset, clk_word, added after the first port list
    // gate_search is high for the bursts of the gate search and static across each of them.
    // While it is high the receiver's idle input stays high through the gate, so that the
    // undriven strobe around a search gate reads low. While it is low, idle is the inverse of
    // the retimed gate enable, which the trained gate keeps inside the driven strobe.
    output logic         gate_search,

    // Static codes, clk_word
    // Field i of each vector (i * width upward) belongs to DQ i. Trim code 32 is zero offset,
    // phase code 4 the middle of the clock driver's trim, deskew code 0 the shortest delay.
    output logic [5:0]   dll_code,
    output logic [2:0]   coarse_tap,
    output logic [47:0]  vref_code,
    output logic [39:0]  deskew_code,
    output logic [47:0]  trim_rise,
    output logic [47:0]  trim_fall,
    output logic [23:0]  phase_rise,
    output logic [23:0]  phase_fall,
    output logic [15:0]  start_rise,
    output logic [15:0]  start_fall,

    // Slave bias code, clk_word, added after the first port list
    // slave_code biases the slave line and the eight deskew lines. It follows dll_code through
    // slave_code's filter and changes only while no burst is in the strobe lines.
    output logic [5:0]   slave_code,

    // Analog side
    // data_rise and data_fall are each demux4's q3..q0 (q0 the earliest sample), 4 bits a DQ,
    // sampled in rclk200 and, for a burst's last word, in clk_word after the gate has closed.
    // rclk200 is the clk200 of a demux4 that takes one sample a strobe cycle. Gate training
    // counts its rising edges: two for a whole burst (ten cycles at start count 0), one for a
    // burst that lost its first preamble cycle.
    // pd_early and pd_decided come straight from the phase detector and are synchronised inside.
    input  logic [31:0]  data_rise,
    input  logic [31:0]  data_fall,
    input  logic         pd_early,
    input  logic         pd_decided,

    // Read results, clk_word
    // read_word holds one BL16 burst, 16 bits a DQ, bit 0 of each field the first in time,
    // valid for the one cycle that read_valid is high. prbs_errors counts errors of all eight
    // DQ (saturating) while PRBS checking runs, and prbs_locked is high once every DQ is locked.
    output logic [127:0] read_word,
    output logic         read_valid,
    output logic [15:0]  prbs_errors,
    output logic         prbs_locked
);

    // Register block
    logic         start_request;
    logic         prbs_run;
    logic         prbs_clear;
    logic         dll_preset;
    logic [5:0]   dll_preset_code;
    logic [4:0]   deskew_limit;
    logic [3:0]   gate_word_delay;
    logic [7:0]   bit0_fall;
    logic [2:0]   failed_step;
    logic [15:0]  train_time;
    logic [7:0]   vref_fail;
    logic [23:0]  bit_order;

    logic         gate_load_gate;
    logic [3:0]   gate_new_word_delay;
    logic [2:0]   gate_new_ref_cycles;
    logic [2:0]   gate_new_tap;
    logic [5:0]   gate_new_length_cycles;
    logic         gate_load_frame;
    logic [15:0]  gate_new_start_rise;
    logic [15:0]  gate_new_start_fall;
    logic [7:0]   gate_new_bit0_fall;
    logic         offset_load_trim;
    logic [47:0]  offset_trim_rise;
    logic [47:0]  offset_trim_fall;
    logic         vref_load;
    logic [47:0]  vref_new_code;
    logic         deskew_load;
    logic [2:0]   deskew_new_tap;
    logic [39:0]  deskew_new_code;
    logic [23:0]  deskew_new_phase_rise;
    logic [23:0]  deskew_new_phase_fall;

    levar_regs registers (
        .clk_word               (clk_word),
        .rst_n                  (rst_n),
        .reg_address            (reg_address),
        .reg_write              (reg_write),
        .reg_write_data         (reg_write_data),
        .reg_read_data          (reg_read_data),
        .train_busy             (train_busy),
        .train_done             (train_done),
        .dll_locked             (dll_locked),
        .dll_range_error        (dll_range_error),
        .gate_timeout           (gate_timeout),
        .step_timeout           (step_timeout),
        .failed_step            (failed_step),
        .prbs_locked            (prbs_locked),
        .prbs_errors            (prbs_errors),
        .cal_fail               (cal_fail),
        .deskew_flag            (deskew_flag),
        .vref_fail              (vref_fail),
        .dll_code               (dll_code),
        .slave_code             (slave_code),
        .train_time             (train_time),
        .bit_order              (bit_order),
        .load_gate              (gate_load_gate),
        .new_gate_word_delay    (gate_new_word_delay),
        .new_gate_ref_cycles    (gate_new_ref_cycles),
        .new_gate_tap           (gate_new_tap),
        .new_gate_length_cycles (gate_new_length_cycles),
        .load_frame             (gate_load_frame),
        .new_start_rise         (gate_new_start_rise),
        .new_start_fall         (gate_new_start_fall),
        .new_bit0_fall          (gate_new_bit0_fall),
        .load_trim              (offset_load_trim),
        .new_trim_rise          (offset_trim_rise),
        .new_trim_fall          (offset_trim_fall),
        .load_vref              (vref_load),
        .new_vref_code          (vref_new_code),
        .load_deskew            (deskew_load),
        .new_coarse_tap         (deskew_new_tap),
        .new_deskew_code        (deskew_new_code),
        .new_phase_rise         (deskew_new_phase_rise),
        .new_phase_fall         (deskew_new_phase_fall),
        .start_request          (start_request),
        .prbs_run               (prbs_run),
        .prbs_clear             (prbs_clear),
        .dll_preset             (dll_preset),
        .dll_preset_code        (dll_preset_code),
        .deskew_limit           (deskew_limit),
        .gate_word_delay        (gate_word_delay),
        .gate_ref_cycles        (gate_ref_cycles),
        .gate_tap               (gate_tap),
        .gate_length_cycles     (gate_length_cycles),
        .start_rise             (start_rise),
        .start_fall             (start_fall),
        .bit0_fall              (bit0_fall),
        .trim_rise              (trim_rise),
        .trim_fall              (trim_fall),
        .vref_code              (vref_code),
        .coarse_tap             (coarse_tap),
        .deskew_code            (deskew_code),
        .phase_rise             (phase_rise),
        .phase_fall             (phase_fall)
    );

    // Sequencer
    logic dll_enable;
    logic gate_train_start;
    logic frame_start;
    logic offset_start;
    logic vref_start;
    logic deskew_start;
    logic abort;
    logic gate_done;
    logic offset_done;
    logic vref_done;
    logic deskew_done;

    levar_sequencer sequencer (
        .clk_word        (clk_word),
        .rst_n           (rst_n),
        .start           (train_start || start_request),
        .dll_locked      (dll_locked),
        .dll_range_error (dll_range_error),
        .gate_done       (gate_done),
        .gate_timeout    (gate_timeout),
        .offset_done     (offset_done),
        .vref_done       (vref_done),
        .deskew_done     (deskew_done),
        .dll_enable      (dll_enable),
        .gate_start      (gate_train_start),
        .frame_start     (frame_start),
        .offset_start    (offset_start),
        .vref_start      (vref_start),
        .deskew_start    (deskew_start),
        .abort           (abort),
        .train_busy      (train_busy),
        .train_done      (train_done),
        .step_timeout    (step_timeout),
        .failed_step     (failed_step),
        .train_time      (train_time)
    );

    // Master DLL loop
    logic dll_update;
    logic lines_quiet;

    dll_loop master_loop (
        .clk_word    (clk_word),
        .rst_n       (rst_n),
        .enable      (dll_enable),
        .preset      (dll_preset),
        .preset_code (dll_preset_code),
        .pd_early    (pd_early),
        .pd_decided  (pd_decided),
        .code        (dll_code),
        .locked      (dll_locked),
        .range_error (dll_range_error),
        .update      (dll_update)
    );

    // Slave bias code, stepped only between bursts
    // Hold the slave code through the gate search
    // The search opens a 63 T gate, longer than the register gate that deser16 counts, so its bursts
    // can still be in the lines when deser16 reads them back.
    logic slave_quiet;

    assign slave_quiet = lines_quiet && !gate_search;

    slave_code slave_filter (
        .clk_word    (clk_word),
        .rst_n       (rst_n),
        .master_code (dll_code),
        .locked      (dll_locked),
        .update      (dll_update),
        .quiet       (slave_quiet),
        .code        (slave_code)
    );

    // Burst reader
    logic         burst_ready;
    logic         burst_done;
    logic [1:0]   burst_words;
    logic [31:0]  first_rise;
    logic [31:0]  first_fall;
    logic [31:0]  last_rise;
    logic [31:0]  last_fall;
    logic         burst_request;
    logic [2:0]   burst_pattern;
    logic         burst_cal;

    deser16 reader (
        .clk_word           (clk_word),
        .rst_n              (rst_n),
        .rclk200            (rclk200),
        .data_rise          (data_rise),
        .data_fall          (data_fall),
        .burst_request      (burst_request),
        .burst_pattern      (burst_pattern),
        .burst_cal          (burst_cal),
        .gate_word_delay    (gate_word_delay),
        .gate_ref_cycles    (gate_ref_cycles),
        .gate_tap           (gate_tap),
        .gate_length_cycles (gate_length_cycles),
        .bit0_fall          (bit0_fall),
        .ready              (burst_ready),
        .read_request       (read_request),
        .read_pattern       (read_pattern),
        .cal                (cal),
        .gate_start         (gate_start),
        .burst_done         (burst_done),
        .burst_words        (burst_words),
        .first_rise         (first_rise),
        .first_fall         (first_fall),
        .last_rise          (last_rise),
        .last_fall          (last_fall),
        .read_word          (read_word),
        .read_valid         (read_valid),
        .quiet              (lines_quiet)
    );

    // Gate training
    logic         gate_busy;
    logic         gate_request;
    logic [2:0]   gate_pattern;

    gate_train gate_trainer (
        .clk_word           (clk_word),
        .rst_n              (rst_n),
        .start              (gate_train_start),
        .frame              (frame_start),
        .abort              (abort),
        .burst_ready        (burst_ready),
        .burst_done         (burst_done),
        .burst_words        (burst_words),
        .first_rise         (first_rise),
        .first_fall         (first_fall),
        .burst_request      (gate_request),
        .burst_pattern      (gate_pattern),
        .load_gate          (gate_load_gate),
        .gate_word_delay    (gate_new_word_delay),
        .gate_ref_cycles    (gate_new_ref_cycles),
        .gate_tap           (gate_new_tap),
        .gate_length_cycles (gate_new_length_cycles),
        .load_frame         (gate_load_frame),
        .start_rise         (gate_new_start_rise),
        .start_fall         (gate_new_start_fall),
        .bit0_fall          (gate_new_bit0_fall),
        .bit_order          (bit_order),
        .searching          (gate_search),
        .busy               (gate_busy),
        .done               (gate_done),
        .gate_timeout       (gate_timeout)
    );

    // Offset calibration
    logic         offset_busy;
    logic         offset_request;
    logic [2:0]   offset_pattern;
    logic         offset_cal_input;

    offset_cal offset_search (
        .clk_word      (clk_word),
        .rst_n         (rst_n),
        .start         (offset_start),
        .abort         (abort),
        .burst_ready   (burst_ready),
        .burst_done    (burst_done),
        .first_rise    (first_rise),
        .first_fall    (first_fall),
        .last_rise     (last_rise),
        .last_fall     (last_fall),
        .burst_request (offset_request),
        .burst_pattern (offset_pattern),
        .burst_cal     (offset_cal_input),
        .load_trim     (offset_load_trim),
        .trim_rise     (offset_trim_rise),
        .trim_fall     (offset_trim_fall),
        .cal_fail      (cal_fail),
        .busy          (offset_busy),
        .done          (offset_done)
    );

    // Vref training
    logic         vref_busy;
    logic         vref_request;
    logic [2:0]   vref_pattern;

    vref_train vref_search (
        .clk_word      (clk_word),
        .rst_n         (rst_n),
        .start         (vref_start),
        .abort         (abort),
        .burst_ready   (burst_ready),
        .burst_done    (burst_done),
        .first_rise    (first_rise),
        .first_fall    (first_fall),
        .last_rise     (last_rise),
        .last_fall     (last_fall),
        .burst_request (vref_request),
        .burst_pattern (vref_pattern),
        .load_vref     (vref_load),
        .vref_code     (vref_new_code),
        .vref_fail     (vref_fail),
        .busy          (vref_busy),
        .done          (vref_done)
    );

    // Deskew training
    logic         deskew_busy;
    logic         deskew_request;
    logic [2:0]   deskew_pattern;

    deskew_train deskew_search (
        .clk_word      (clk_word),
        .rst_n         (rst_n),
        .start         (deskew_start),
        .abort         (abort),
        .deskew_limit  (deskew_limit),
        .burst_ready   (burst_ready),
        .burst_done    (burst_done),
        .first_rise    (first_rise),
        .first_fall    (first_fall),
        .last_rise     (last_rise),
        .last_fall     (last_fall),
        .burst_request (deskew_request),
        .burst_pattern (deskew_pattern),
        .load_deskew   (deskew_load),
        .coarse_tap    (deskew_new_tap),
        .deskew_code   (deskew_new_code),
        .phase_rise    (deskew_new_phase_rise),
        .phase_fall    (deskew_new_phase_fall),
        .deskew_flag   (deskew_flag),
        .busy          (deskew_busy),
        .done          (deskew_done)
    );

    // Request bursts for the busy trainer, or PRBS7 bursts while idle
    localparam logic [2:0] PATTERN_PRBS7 = 3'd4;

    logic prbs_request;

    assign prbs_request = prbs_run && !train_busy && burst_ready;

    always_comb begin
        burst_request = gate_request || offset_request || vref_request || deskew_request
                        || prbs_request;
        burst_cal     = 1'b0;
        if (gate_busy) begin
            burst_pattern = gate_pattern;
        end else if (offset_busy) begin
            burst_pattern = offset_pattern;
            burst_cal     = offset_cal_input;
        end else if (vref_busy) begin
            burst_pattern = vref_pattern;
        end else if (deskew_busy) begin
            burst_pattern = deskew_pattern;
        end else begin
            burst_pattern = PATTERN_PRBS7;
        end
    end

    // Check PRBS7 bursts
    prbs_check prbs_checker (
        .clk_word   (clk_word),
        .rst_n      (rst_n),
        .clear      (prbs_clear || (train_start || start_request)),
        .word_valid (read_valid && read_pattern == PATTERN_PRBS7),
        .word       (read_word),
        .errors     (prbs_errors),
        .locked     (prbs_locked)
    );

endmodule
