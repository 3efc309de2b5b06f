// Training sequencer
`timescale 1ns / 1ps

module levar_sequencer (
    input  logic         clk_word,
    input  logic         rst_n,
    input  logic         start,

    // Steps
    input  logic         dll_locked,
    input  logic         dll_range_error,
    input  logic         gate_done,
    input  logic         gate_timeout,
    input  logic         offset_done,
    input  logic         vref_done,
    input  logic         deskew_done,
    output logic         dll_enable,
    output logic         gate_start,
    output logic         frame_start,
    output logic         offset_start,
    output logic         vref_start,
    output logic         deskew_start,
    output logic         abort,

    // Status
    output logic         train_busy,
    output logic         train_done,
    output logic         step_timeout,
    output logic [2:0]   failed_step,
    output logic [15:0]  train_time
);

    // Steps, as read back in the status register
    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] DLL    = 3'd1;
    localparam logic [2:0] GATE   = 3'd2;
    localparam logic [2:0] OFFSET = 3'd3;
    localparam logic [2:0] VREF   = 3'd4;
    localparam logic [2:0] DESKEW = 3'd5;
    localparam logic [2:0] FRAME  = 3'd6;

    // Time-outs in word clocks
    // Each step may take 1.8 to 3.6 times its time on the model at tt, the deskew step 1.2
    // times its 22.2 us on operating taps 1 and 2 at ss_cold. The time-outs add up to 39.5 us,
    // so a training that ends on a time-out still ends within 40 us.
    // The DLL's 1.5 us is the lock row's limit, 2.2 times its lock of 670 ns on the model at tt
    // and 2.1 times the 730 ns at ff, with the loop's update every six word clocks.
    localparam logic [11:0] DLL_LIMIT    = 12'd150;
    localparam logic [11:0] GATE_LIMIT   = 12'd450;
    localparam logic [11:0] OFFSET_LIMIT = 12'd250;
    localparam logic [11:0] VREF_LIMIT   = 12'd350;
    localparam logic [11:0] DESKEW_LIMIT = 12'd2700;
    localparam logic [11:0] FRAME_LIMIT  = 12'd50;

    logic [2:0]  step;
    logic [11:0] step_time;
    logic        step_entered;
    logic        step_expired;

    always_comb begin
        case (step)
            DLL:     step_expired = (step_time >= DLL_LIMIT);
            GATE:    step_expired = (step_time >= GATE_LIMIT);
            OFFSET:  step_expired = (step_time >= OFFSET_LIMIT);
            VREF:    step_expired = (step_time >= VREF_LIMIT);
            DESKEW:  step_expired = (step_time >= DESKEW_LIMIT);
            FRAME:   step_expired = (step_time >= FRAME_LIMIT);
            default: step_expired = 1'b0;
        endcase
    end

    assign train_busy = (step != IDLE);

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            step         <= IDLE;
            step_time    <= '0;
            step_entered <= 1'b0;
            dll_enable   <= 1'b0;
            gate_start   <= 1'b0;
            frame_start  <= 1'b0;
            offset_start <= 1'b0;
            vref_start   <= 1'b0;
            deskew_start <= 1'b0;
            abort        <= 1'b0;
            train_done   <= 1'b0;
            step_timeout <= 1'b0;
            failed_step  <= IDLE;
            train_time   <= '0;
        end else begin
            gate_start   <= 1'b0;
            frame_start  <= 1'b0;
            offset_start <= 1'b0;
            vref_start   <= 1'b0;
            deskew_start <= 1'b0;
            abort        <= 1'b0;
            step_entered <= 1'b0;

            // Count the step's and the whole training's word clocks
            if (step != IDLE) begin
                step_time <= step_entered ? 12'd0 : step_time + 12'd1;
                if (train_time != 16'hffff) train_time <= train_time + 16'd1;
            end

            case (step)
                IDLE: begin
                    if (start) begin
                        train_done   <= 1'b0;
                        step_timeout <= 1'b0;
                        failed_step  <= IDLE;
                        train_time   <= '0;
                        dll_enable   <= 1'b1;
                        step         <= DLL;
                        step_entered <= 1'b1;
                    end
                end

                // Wait for lock, then start the gate search
                DLL: begin
                    if (dll_range_error) begin
                        failed_step <= DLL;
                        step        <= IDLE;
                        train_done  <= 1'b1;
                    end else if (dll_locked) begin
                        gate_start   <= 1'b1;
                        step         <= GATE;
                        step_entered <= 1'b1;
                    end
                end

                // End cleanly when no strobe arrives
                GATE: begin
                    if (gate_done) begin
                        if (gate_timeout) begin
                            failed_step <= GATE;
                            step        <= IDLE;
                            train_done  <= 1'b1;
                        end else begin
                            offset_start <= 1'b1;
                            step         <= OFFSET;
                            step_entered <= 1'b1;
                        end
                    end
                end

                OFFSET: begin
                    if (offset_done) begin
                        vref_start   <= 1'b1;
                        step         <= VREF;
                        step_entered <= 1'b1;
                    end
                end

                VREF: begin
                    if (vref_done) begin
                        deskew_start <= 1'b1;
                        step         <= DESKEW;
                        step_entered <= 1'b1;
                    end
                end

                // Frame the bursts again on the trained strobe phase
                DESKEW: begin
                    if (deskew_done) begin
                        frame_start  <= 1'b1;
                        step         <= FRAME;
                        step_entered <= 1'b1;
                    end
                end

                FRAME: begin
                    if (gate_done) begin
                        if (gate_timeout) failed_step <= FRAME;
                        step       <= IDLE;
                        train_done <= 1'b1;
                    end
                end

                default: step <= IDLE;
            endcase

            // Abort a step that overruns its time-out
            if (step_expired && !step_entered) begin
                step_timeout <= 1'b1;
                failed_step  <= step;
                abort        <= 1'b1;
                step         <= IDLE;
                train_done   <= 1'b1;
            end
        end
    end

endmodule
