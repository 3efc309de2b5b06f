// LEVAR register block
`timescale 1ns / 1ps

module levar_regs (
    input  logic         clk_word,
    input  logic         rst_n,

    // Register port
    input  logic [5:0]   reg_address,
    input  logic         reg_write,
    input  logic [15:0]  reg_write_data,
    output logic [15:0]  reg_read_data,

    // Status
    input  logic         train_busy,
    input  logic         train_done,
    input  logic         dll_locked,
    input  logic         dll_range_error,
    input  logic         gate_timeout,
    input  logic         step_timeout,
    input  logic [2:0]   failed_step,
    input  logic         prbs_locked,
    input  logic [15:0]  prbs_errors,
    input  logic [15:0]  cal_fail,
    input  logic [15:0]  deskew_flag,
    input  logic [7:0]   vref_fail,
    input  logic [5:0]   dll_code,
    input  logic [5:0]   slave_code,
    input  logic [15:0]  train_time,
    input  logic [23:0]  bit_order,

    // Results of training
    input  logic         load_gate,
    input  logic [3:0]   new_gate_word_delay,
    input  logic [2:0]   new_gate_ref_cycles,
    input  logic [2:0]   new_gate_tap,
    input  logic [5:0]   new_gate_length_cycles,
    input  logic         load_frame,
    input  logic [15:0]  new_start_rise,
    input  logic [15:0]  new_start_fall,
    input  logic [7:0]   new_bit0_fall,
    input  logic         load_trim,
    input  logic [47:0]  new_trim_rise,
    input  logic [47:0]  new_trim_fall,
    input  logic         load_vref,
    input  logic [47:0]  new_vref_code,
    input  logic         load_deskew,
    input  logic [2:0]   new_coarse_tap,
    input  logic [39:0]  new_deskew_code,
    input  logic [23:0]  new_phase_rise,
    input  logic [23:0]  new_phase_fall,

    // Control
    output logic         start_request,
    output logic         prbs_run,
    output logic         prbs_clear,
    output logic         dll_preset,
    output logic [5:0]   dll_preset_code,
    output logic [4:0]   deskew_limit,

    // Codes
    output logic [3:0]   gate_word_delay,
    output logic [2:0]   gate_ref_cycles,
    output logic [2:0]   gate_tap,
    output logic [5:0]   gate_length_cycles,
    output logic [15:0]  start_rise,
    output logic [15:0]  start_fall,
    output logic [7:0]   bit0_fall,
    output logic [47:0]  trim_rise,
    output logic [47:0]  trim_fall,
    output logic [47:0]  vref_code,
    output logic [2:0]   coarse_tap,
    output logic [39:0]  deskew_code,
    output logic [23:0]  phase_rise,
    output logic [23:0]  phase_fall
);

    // Register map
    localparam logic [5:0] CONTROL     = 6'h00;
    localparam logic [5:0] STATUS      = 6'h01;
    localparam logic [5:0] CAL_FAIL    = 6'h02;
    localparam logic [5:0] DESKEW_FLAG = 6'h03;
    localparam logic [5:0] DLL         = 6'h04;
    localparam logic [5:0] COARSE      = 6'h05;
    localparam logic [5:0] GATE        = 6'h06;
    localparam logic [5:0] PRBS_ERRORS = 6'h07;
    localparam logic [5:0] TRAIN_TIME  = 6'h08;
    localparam logic [5:0] VREF_FAIL   = 6'h09;
    localparam logic [5:0] BIT0_FALL   = 6'h0a;
    localparam logic [5:0] ORDER_LOW   = 6'h0b;
    localparam logic [5:0] ORDER_HIGH  = 6'h0c;
    localparam logic [5:0] SLAVE       = 6'h0d;

    // Per DQ registers at 0x10 + DQ, 0x18 + DQ and 0x20 + DQ
    localparam logic [2:0] DQ_VREF  = 3'd2;
    localparam logic [2:0] DQ_TRIM  = 3'd3;
    localparam logic [2:0] DQ_PHASE = 3'd4;

    logic       writing;
    logic [2:0] dq;

    // Accept writes only while training is idle
    assign writing = reg_write && !train_busy;
    assign dq      = reg_address[2:0];

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            start_request      <= 1'b0;
            prbs_run           <= 1'b0;
            prbs_clear         <= 1'b0;
            dll_preset         <= 1'b0;
            dll_preset_code    <= 6'd32;
            deskew_limit       <= 5'd31;
            gate_word_delay    <= '0;
            gate_ref_cycles    <= '0;
            gate_tap           <= '0;
            gate_length_cycles <= 6'd12;
            start_rise         <= '0;
            start_fall         <= '0;
            bit0_fall          <= '0;
            trim_rise          <= {8{6'd32}};
            trim_fall          <= {8{6'd32}};
            vref_code          <= {8{6'd32}};
            coarse_tap         <= 3'd1;
            deskew_code        <= {8{5'd16}};
            phase_rise         <= {8{3'd4}};
            phase_fall         <= {8{3'd4}};
        end else begin
            start_request <= 1'b0;
            prbs_clear    <= 1'b0;

            // Take register writes
            if (writing) begin
                case (reg_address)
                    CONTROL: begin
                        start_request <= reg_write_data[0];
                        prbs_run      <= reg_write_data[1];
                        dll_preset    <= reg_write_data[2];
                        prbs_clear    <= reg_write_data[3];
                    end
                    DLL:       dll_preset_code <= reg_write_data[13:8];
                    COARSE: begin
                        coarse_tap   <= reg_write_data[2:0];
                        deskew_limit <= reg_write_data[12:8];
                    end
                    GATE: begin
                        gate_tap           <= reg_write_data[2:0];
                        gate_ref_cycles    <= reg_write_data[5:3];
                        gate_word_delay    <= reg_write_data[9:6];
                        gate_length_cycles <= reg_write_data[15:10];
                    end
                    BIT0_FALL: bit0_fall <= reg_write_data[7:0];
                    default: begin
                        case (reg_address[5:3])
                            DQ_VREF: begin
                                vref_code[dq * 6 +: 6]   <= reg_write_data[5:0];
                                deskew_code[dq * 5 +: 5] <= reg_write_data[12:8];
                            end
                            DQ_TRIM: begin
                                trim_rise[dq * 6 +: 6] <= reg_write_data[5:0];
                                trim_fall[dq * 6 +: 6] <= reg_write_data[13:8];
                            end
                            DQ_PHASE: begin
                                phase_rise[dq * 3 +: 3] <= reg_write_data[2:0];
                                phase_fall[dq * 3 +: 3] <= reg_write_data[6:4];
                                start_rise[dq * 2 +: 2] <= reg_write_data[9:8];
                                start_fall[dq * 2 +: 2] <= reg_write_data[13:12];
                            end
                            default: ;
                        endcase
                    end
                endcase
            end

            // Take training results
            if (load_gate) begin
                gate_word_delay    <= new_gate_word_delay;
                gate_ref_cycles    <= new_gate_ref_cycles;
                gate_tap           <= new_gate_tap;
                gate_length_cycles <= new_gate_length_cycles;
            end
            if (load_frame) begin
                start_rise <= new_start_rise;
                start_fall <= new_start_fall;
                bit0_fall  <= new_bit0_fall;
            end
            if (load_trim) begin
                trim_rise <= new_trim_rise;
                trim_fall <= new_trim_fall;
            end
            if (load_vref) begin
                vref_code <= new_vref_code;
            end
            if (load_deskew) begin
                coarse_tap  <= new_coarse_tap;
                deskew_code <= new_deskew_code;
                phase_rise  <= new_phase_rise;
                phase_fall  <= new_phase_fall;
            end
        end
    end

    // Read back
    always_comb begin
        reg_read_data = '0;
        case (reg_address)
            CONTROL:     reg_read_data = {12'd0, 1'b0, dll_preset, prbs_run, 1'b0};
            STATUS:      reg_read_data = {5'd0, failed_step, 1'b0, prbs_locked, step_timeout,
                                          gate_timeout, dll_range_error, dll_locked,
                                          train_done, train_busy};
            CAL_FAIL:    reg_read_data = cal_fail;
            DESKEW_FLAG: reg_read_data = deskew_flag;
            DLL:         reg_read_data = {2'd0, dll_preset_code, 2'd0, dll_code};
            COARSE:      reg_read_data = {3'd0, deskew_limit, 5'd0, coarse_tap};
            GATE:        reg_read_data = {gate_length_cycles, gate_word_delay, gate_ref_cycles,
                                          gate_tap};
            PRBS_ERRORS: reg_read_data = prbs_errors;
            TRAIN_TIME:  reg_read_data = train_time;
            VREF_FAIL:   reg_read_data = {8'd0, vref_fail};
            BIT0_FALL:   reg_read_data = {8'd0, bit0_fall};
            ORDER_LOW:   reg_read_data = {4'd0, bit_order[11:0]};
            ORDER_HIGH:  reg_read_data = {4'd0, bit_order[23:12]};
            SLAVE:       reg_read_data = {10'd0, slave_code};
            default: begin
                case (reg_address[5:3])
                    DQ_VREF:  reg_read_data = {3'd0, deskew_code[dq * 5 +: 5], 2'd0,
                                               vref_code[dq * 6 +: 6]};
                    DQ_TRIM:  reg_read_data = {2'd0, trim_fall[dq * 6 +: 6], 2'd0,
                                               trim_rise[dq * 6 +: 6]};
                    DQ_PHASE: reg_read_data = {2'd0, start_fall[dq * 2 +: 2], 2'd0,
                                               start_rise[dq * 2 +: 2], 1'b0,
                                               phase_fall[dq * 3 +: 3], 1'b0,
                                               phase_rise[dq * 3 +: 3]};
                    default:  reg_read_data = '0;
                endcase
            end
        endcase
    end

endmodule
