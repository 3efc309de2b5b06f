// Lane DLL and gate logic
`timescale 1ns / 1ps

// The lane runs this module in d_cosim. It divides the reference into the word
// clock, runs dll_loop preset to the lock code that training found on the model,
// the upper code of the model's dither, and places the gate of each read with
// gate_retimer at the trained gate code.
// Until the loop has loaded that code, the master is held at it too, so the lane's
// bias never visits the loop's reset code.
module lane_dll #(
  parameter logic [5:0]  PRESET = 6'd32,
  parameter logic [2:0]  GATE_REF_CYCLES = 3'd0,
  parameter logic [2:0]  GATE_TAP = 3'd0,
  parameter logic [5:0]  GATE_LENGTH = 6'd12,
  // Word clock edges that sample gate_start, one a read, counted from 0
  parameter int unsigned READ0 = 0,
  parameter int unsigned READ1 = 3,
  parameter int unsigned READ2 = 7,
  parameter int unsigned READ3 = 10
) (
  input  logic       ref_clk,
  input  logic       pd_early,
  input  logic       pd_decided,
  output logic [5:0] code,
  output logic       clk_word,
  output logic       gate_launch,
  output logic       demux_reset
);

  // Divide the reference by eight
  logic [2:0] divider = '0;

  always_ff @(posedge ref_clk) divider <= divider + 3'd1;

  assign clk_word = divider[2];

  // Release the loop's reset after two word clocks
  logic [1:0] reset_count = '0;
  logic rst_n;

  always_ff @(posedge clk_word) if (reset_count != 2'd3) reset_count <= reset_count + 2'd1;

  assign rst_n = reset_count[1];

  // Run the loop, preset and enabled from its reset
  logic [5:0] loop_code;
  logic locked;
  logic range_error;

  dll_loop loop (
    .clk_word(clk_word),
    .rst_n(rst_n),
    .enable(1'b1),
    .preset(1'b1),
    .preset_code(PRESET),
    .pd_early(pd_early),
    .pd_decided(pd_decided),
    .code(loop_code),
    .locked(locked),
    .range_error(range_error)
  );

  // Hold the preset until the loop tracks
  // The flag starts low, so the code pins never see the loop's unknown state before its reset.
  logic tracking = 1'b0;

  always_ff @(posedge clk_word) tracking <= rst_n && locked;

  assign code = tracking ? loop_code : PRESET;

  // Release the retimer's reset after two reference cycles, before the first word clock edge
  logic [1:0] boot = '0;
  logic gate_rst_n;

  always_ff @(posedge ref_clk) if (boot != 2'd3) boot <= boot + 2'd1;

  assign gate_rst_n = boot[1];

  // Request each read's gate in the word clock before its edge E
  int unsigned word = 0;
  logic gate_start;

  always_ff @(posedge clk_word) word <= word + 1;

  assign gate_start = (word == READ0) || (word == READ1) || (word == READ2) || (word == READ3);

  // Place the gate on the reference and the trained master-line tap
  gate_retimer retimer (
    .ref_clk(ref_clk),
    .rst_n(gate_rst_n),
    .word_last(divider == 3'd3),
    .gate_start(gate_start),
    .gate_ref_cycles(GATE_REF_CYCLES),
    .gate_tap(GATE_TAP),
    .gate_length_cycles(GATE_LENGTH),
    .enable_launch(gate_launch),
    .demux_reset(demux_reset)
  );

endmodule
