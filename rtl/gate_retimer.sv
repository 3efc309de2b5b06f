// Gate retimer
`timescale 1ns / 1ps

// Counts reference cycles from the word clock edge E that samples gate_start, and
// launches the gate enable towards a flop clocked by master-line tap gate_tap. That
// flop's output is the gate enable, which rises at E + gate_ref_cycles * T +
// gate_tap * t and falls gate_length_cycles * T later (T the reference period, t
// one tap). Each launch lies about half a period ahead of the tap edge that must take
// it: on the falling reference edge before that cycle for taps 0 to 2, and on the
// rising edge that begins it for taps 3 to 7. Tap 0 is the line's last stage, one
// period behind the reference.
//
// demux_reset rises RESET_CYCLES periods after the close is launched, once the
// burst's last word is loaded, and falls at E + gate_ref_cycles * T, before the
// next opening. It is high from reset, and it also rises at E, so that a read that
// follows before the count has reached the reset still resets the demultiplexers.
module gate_retimer #(
    parameter int unsigned RESET_CYCLES = 2
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       word_last,          // high in the reference cycle that ends at a word clock edge
    input  logic       gate_start,         // word clock domain, one word clock
    input  logic [2:0] gate_ref_cycles,
    input  logic [2:0] gate_tap,
    input  logic [5:0] gate_length_cycles,
    output logic       enable_launch,      // to the tap flop's D input
    output logic       demux_reset
);

    localparam int unsigned LATE_TAP = 3;

    logic       late_tap;
    logic       start_now;
    logic       active;
    logic [6:0] elapsed;
    logic [6:0] open_cycle;
    logic [6:0] close_cycle;
    logic [6:0] reset_cycle;
    logic       launch_rise;
    logic       launch_fall;

    assign late_tap    = (gate_tap >= 3'(LATE_TAP));
    assign start_now   = word_last && gate_start;
    assign open_cycle  = {4'd0, gate_ref_cycles};
    assign close_cycle = open_cycle + {1'b0, gate_length_cycles};
    assign reset_cycle = close_cycle + 7'(RESET_CYCLES);

    // Count reference cycles from E, elapsed = m after the edge E + m * T
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            active  <= 1'b0;
            elapsed <= '0;
        end else if (start_now) begin
            active  <= 1'b1;
            elapsed <= '0;
        end else if (active) begin
            if (elapsed + 7'd1 == reset_cycle) active <= 1'b0;
            elapsed <= elapsed + 7'd1;
        end
    end

    // Launch on the rising edge for the late taps, and time the demultiplexers' reset
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            launch_rise <= 1'b0;
            demux_reset <= 1'b1;
        end else if (start_now) begin
            launch_rise <= (open_cycle == 7'd0);
            demux_reset <= (open_cycle != 7'd0);
        end else if (active) begin
            if (elapsed + 7'd1 == open_cycle) begin
                launch_rise <= 1'b1;
                demux_reset <= 1'b0;
            end
            if (elapsed + 7'd1 == close_cycle) launch_rise <= 1'b0;
            if (elapsed + 7'd1 == reset_cycle) demux_reset <= 1'b1;
        end
    end

    // Launch on the falling edge half a period earlier for the early taps
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            launch_fall <= 1'b0;
        end else if (start_now && open_cycle == 7'd0) begin
            launch_fall <= 1'b1;
        end else if (active) begin
            if (elapsed + 7'd1 == open_cycle) launch_fall <= 1'b1;
            if (elapsed + 7'd1 == close_cycle) launch_fall <= 1'b0;
        end
    end

    assign enable_launch = late_tap ? launch_rise : launch_fall;

endmodule
