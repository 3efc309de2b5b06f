// Slave line code
`timescale 1ns / 1ps

module slave_code (
  input  logic       clk_word,
  input  logic       rst_n,
  input  logic [5:0] master_code,
  input  logic       locked,
  input  logic       update,
  input  logic       quiet,
  output logic [5:0] code
);

  // Code 63 is the shortest delay, as in dll_loop.
  localparam logic [5:0] SHORTEST = 6'd63;

  // Side of the master's code at an update.
  // A master code equal to the slave's counts as above, so the slave rests on the upper code
  // of the loop's dither, the one at which the detector says early. Its place in the dither is
  // then the same after every drift, and a drift of one code either way moves it.
  logic above;
  assign above = (master_code >= code);

  logic taken;
  logic seen;
  logic last_above;
  logic move_up;
  logic move_down;
  logic moving;
  assign moving = move_up || move_down;

  // Take the master's code at lock, then filter it
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      code       <= SHORTEST;
      taken      <= 1'b0;
      seen       <= 1'b0;
      last_above <= 1'b0;
      move_up    <= 1'b0;
      move_down  <= 1'b0;
    end else if (!locked) begin
      taken     <= 1'b0;
      seen      <= 1'b0;
      move_up   <= 1'b0;
      move_down <= 1'b0;
    end else if (!taken) begin
      if (quiet) begin
        code  <= master_code;
        taken <= 1'b1;
      end
    end else if (quiet && moving) begin
      // Step one code between bursts, and compare the next two updates against the new code
      code      <= move_up ? code + 6'd1 : code - 6'd1;
      move_up   <= 1'b0;
      move_down <= 1'b0;
      seen      <= 1'b0;
    end else if (update) begin
      // Arm a step after two updates on the same side.
      // An armed step waits for a quiet word clock, and no update re-arms it meanwhile.
      seen       <= 1'b1;
      last_above <= above;
      if (!moving) begin
        move_up   <= seen && above && last_above && (master_code != code);
        move_down <= seen && !above && !last_above;
      end
    end
  end

endmodule
