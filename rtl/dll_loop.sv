// Master DLL loop
`timescale 1ns / 1ps

module dll_loop (
  input  logic       clk_word,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       preset,
  input  logic [5:0] preset_code,
  input  logic       pd_early,
  input  logic       pd_decided,
  output logic [5:0] code,
  output logic       locked,
  output logic       range_error,
  output logic       update
);

  // Code 63 is the shortest delay, code 0 the longest.
  localparam logic [5:0] SHORTEST = 6'd63;
  localparam logic [5:0] LONGEST = 6'd0;
  localparam logic [6:0] STEP = 7'd8;

  // Update every six word clocks, and open the detector window 30 ns after each code step.
  // The master DAC settles in 12.7 (ss_cold) to 18.3 ns (ss) after an 8-code step (the model
  // parameter files of make model-params), and the line then still carries decisions of the
  // code before it for one line delay and the detector's resolve time, up to 20.4 ns at ss.
  // The window runs from 30 to 40 ns after the step, 9.6 ns after that at the slowest corner.
  // The two-flop synchroniser hands the window's flag and early to the update 20 ns later.
  localparam logic [2:0] LAST_PHASE = 3'd5;
  localparam logic [2:0] OPEN_PHASE = 3'd3;

  typedef enum logic [2:0] {
    IDLE,
    STEP_UP,
    SEARCH,
    TRACK,
    RANGE
  } state_t;

  state_t state;
  logic [2:0] phase;
  logic [2:0] next_phase;
  logic [5:0] early_code;
  logic [5:0] late_code;
  logic seen_early;
  logic enable_q;
  logic preset_q;

  // Find the start events
  logic start;
  logic load;
  assign start = enable && !enable_q;
  assign load = enable && preset && !preset_q;

  // Count the word clocks since the last code step
  assign next_phase = (start || load || phase == LAST_PHASE) ? 3'd0 : phase + 3'd1;

  // Clear the activity flag until the DAC has settled
  logic window_clear;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) window_clear <= 1'b1;
    else window_clear <= (next_phase < OPEN_PHASE) || !enable;
  end

  // Flag decisions in the window.
  // pd_decided toggles at up to 400 MHz, an exact multiple of clk_word, so sampled
  // directly it can alias to a constant. This flag is set by the first rising toggle
  // after the clear, which a live detector gives within two reference cycles. Its
  // clock is pd_decided and its clear comes from a flop, so it never glitches.
  logic decided_flag;

  always_ff @(posedge pd_decided or posedge window_clear) begin
    if (window_clear) decided_flag <= 1'b0;
    else decided_flag <= 1'b1;
  end

  // Synchronise the detector
  logic [1:0] early_sync;
  logic [1:0] decided_sync;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      early_sync <= '0;
      decided_sync <= '0;
    end else begin
      early_sync <= {early_sync[0], pd_early};
      decided_sync <= {decided_sync[0], decided_flag};
    end
  end

  // Read a detector with no decision in the window as a line that is too slow.
  // Both synchronised inputs are read at an update as they stood two word clocks
  // earlier, at the window's end 40 ns after the code step, so the flag covers the
  // window alone and early is the last decision in it.
  logic silent;
  logic early;
  assign silent = !decided_sync[1];
  assign early = early_sync[1] && !silent;

  // Step the code towards longer delay
  logic [5:0] step_code;
  assign step_code = (code > STEP[5:0]) ? code - STEP[5:0] : LONGEST;

  // Halve the interval
  function automatic logic [5:0] halfway(input logic [5:0] a, input logic [5:0] b);
    return (a >> 1) + (b >> 1) + {5'd0, a[0] & b[0]};
  endfunction

  logic [5:0] middle_code;
  assign middle_code = early ? halfway(late_code, code) : halfway(early_code, code);

  // Run the search and the tracking
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      phase <= '0;
      code <= SHORTEST;
      early_code <= SHORTEST;
      late_code <= LONGEST;
      seen_early <= 1'b0;
      enable_q <= 1'b0;
      preset_q <= 1'b0;
    end else begin
      enable_q <= enable;
      preset_q <= preset;
      phase <= next_phase;

      if (!enable) begin
        state <= IDLE;
        code <= SHORTEST;
        seen_early <= 1'b0;
      end else if (load || (start && preset)) begin
        state <= TRACK;
        code <= preset_code;
      end else if (start) begin
        state <= STEP_UP;
        code <= SHORTEST;
        early_code <= SHORTEST;
        late_code <= LONGEST;
        seen_early <= 1'b0;
      end else if (phase == LAST_PHASE) begin
        case (state)
          IDLE: ;

          // Step until early, then late
          STEP_UP: begin
            if (early) begin
              seen_early <= 1'b1;
              early_code <= code;
              if (code == LONGEST) state <= RANGE;
              else code <= step_code;
            end else if (seen_early) begin
              late_code <= code;
              if (early_code - code > 6'd1) begin
                state <= SEARCH;
                code <= halfway(early_code, code);
              end else begin
                state <= TRACK;
              end
            end else begin
              if (code == LONGEST) state <= RANGE;
              else code <= step_code;
            end
          end

          // Halve the interval between early and late
          SEARCH: begin
            if (early) early_code <= code;
            else late_code <= code;
            if ((early ? code - late_code : early_code - code) > 6'd1) code <= middle_code;
            else state <= TRACK;
          end

          // Move one code against each decision
          TRACK: begin
            if (early && code != LONGEST) code <= code - 6'd1;
            else if (!early && code != SHORTEST) code <= code + 6'd1;
          end

          // Hold the end code
          RANGE: code <= LONGEST;

          default: state <= IDLE;
        endcase
      end
    end
  end

  assign locked = (state == TRACK);
  assign range_error = (state == RANGE);

  // Flag each update for one word clock, with the new code
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) update <= 1'b0;
    else update <= enable && !start && !load && (phase == LAST_PHASE) && (state != IDLE);
  end

endmodule
