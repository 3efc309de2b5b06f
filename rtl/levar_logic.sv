// LEVAR training logic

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
    // burst). DQ is low (0 V) in the static low and the preamble before every burst.
    // cal ties the preamp inputs to Vref while offset calibration runs.
    output logic         read_request,
    output logic [2:0]   read_pattern,
    output logic         cal,

    // Gate retiming, clk_word, to the retimer on the 800 MHz reference
    // gate_start is a one-cycle pulse. Let E be the clk_word rising edge at which the retimer
    // samples it high (the edge that ends the cycle in which it is high). The gate opens at
    // E + gate_ref_cycles * T + gate_tap * t and closes gate_length_cycles * T after it opens,
    // where T = 1.25 ns is the reference period and t is one master-line tap (about T/8).
    // gate_start follows read_request by a trained number of word clocks. gate_ref_cycles,
    // gate_tap and gate_length_cycles are static from gate_start until the gate has closed.
    output logic         gate_start,
    output logic [2:0]   gate_ref_cycles,
    output logic [2:0]   gate_tap,
    output logic [5:0]   gate_length_cycles,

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

    // Analog side
    // data_rise and data_fall are each demux4's q3..q0 (q0 the earliest sample), 4 bits a DQ,
    // sampled in rclk200 and, for a burst's last word, in clk_word after the gate has closed.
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

endmodule
