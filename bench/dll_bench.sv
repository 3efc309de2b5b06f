// DLL bench logic
`timescale 1ns / 1ps

// The dll bench runs this module in d_cosim. It divides the reference into the
// word clock, synchronises the reset release, runs dll_loop, and after one
// microsecond of tracking holds the code at the longest delay for the bench's
// delay measurement. The two clocks between keep the code's step to 0 out of the
// microsecond that the bench reads. The bench stops its transient when finished
// rises at the end of the hold.
module dll_bench (
  input  logic       ref_clk,
  input  logic       rst_n_async,
  input  logic       pd_early,
  input  logic       pd_decided,
  output logic [5:0] code,
  output logic       locked,
  output logic       range_error,
  output logic       hold_longest,
  output logic       finished
);

  // Word clocks of tracking before the hold, one microsecond and two more
  localparam int unsigned TRACK_CLOCKS = 102;

  // Word clocks of the hold at the longest delay
  localparam int unsigned HOLD_CLOCKS = 8;

  // Divide the reference by eight, free-running as the SoC's word clock is
  logic [2:0] divider = '0;
  logic clk_word;

  always_ff @(posedge ref_clk) divider <= divider + 3'd1;

  assign clk_word = divider[2];

  // Synchronise the reset release
  logic [1:0] reset_sync;
  logic rst_n;

  always_ff @(posedge clk_word or negedge rst_n_async) begin
    if (!rst_n_async) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // Run the loop from reset
  logic [5:0] loop_code;

  dll_loop loop (
    .clk_word(clk_word),
    .rst_n(rst_n),
    .enable(1'b1),
    .preset(1'b0),
    .preset_code(6'd0),
    .pd_early(pd_early),
    .pd_decided(pd_decided),
    .code(loop_code),
    .locked(locked),
    .range_error(range_error)
  );

  // Count word clocks after lock
  logic [7:0] clocks_locked;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) clocks_locked <= '0;
    else if (locked && clocks_locked != 8'hff) clocks_locked <= clocks_locked + 8'd1;
  end

  // Hold the longest delay after the tracking window
  assign hold_longest = (clocks_locked >= 8'(TRACK_CLOCKS))
                     && (clocks_locked < 8'(TRACK_CLOCKS + HOLD_CLOCKS));
  assign code = hold_longest ? 6'd0 : loop_code;

  // Flag the end of the hold
  assign finished = clocks_locked >= 8'(TRACK_CLOCKS + HOLD_CLOCKS);

endmodule
