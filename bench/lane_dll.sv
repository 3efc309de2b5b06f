// Lane DLL logic
`timescale 1ns / 1ps

// The lane runs this module in d_cosim. It divides the reference into the word
// clock and runs dll_loop preset to the code that training found on the model.
// Until the loop has loaded that code, the master is held at it too, so the lane's
// bias never visits the loop's reset code.
module lane_dll #(
  parameter logic [5:0] PRESET = 6'd32
) (
  input  logic       ref_clk,
  input  logic       pd_early,
  input  logic       pd_decided,
  output logic [5:0] code,
  output logic       clk_word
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

endmodule
