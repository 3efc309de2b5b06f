// DLL loop window unit test
`timescale 1ps / 1fs

module dll_window_tb;

  // Clocks, the word clock on every eighth reference edge
  logic ref_clock = 1'b0;
  logic clk_word = 1'b0;
  integer edges = 0;

  always #625 begin
    ref_clock = ~ref_clock;
    if (ref_clock) begin
      edges = edges + 1;
      if (edges % 4 == 0) clk_word = ~clk_word;
    end
  end

  integer cases = 0;
  integer failures = 0;
  string case_name;

  // Record one check
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("dll_window: %s: check failed: %s", case_name, what);
    end
  endtask

  // Loop under test
  logic       rst_n = 1'b0;
  logic       pd_early = 1'b0;
  logic       pd_decided = 1'b0;
  logic [5:0] code;
  logic       locked;
  logic       range_error;
  logic       update;

  dll_loop loop (
    .clk_word(clk_word), .rst_n(rst_n), .enable(1'b1), .preset(1'b0), .preset_code(6'd0),
    .pd_early(pd_early), .pd_decided(pd_decided), .code(code), .locked(locked),
    .range_error(range_error), .update(update)
  );

  // Master line and detector.
  // The bias takes a code one settling time after the step. A reference edge launched before
  // that still leaves the line on the old code and is decided one line delay and one resolve
  // time later, 2.1 ns as at ss. Codes below the stall give no decision and leave early held.
  real settle = 18300.0;
  real line_and_resolve = 2100.0;
  integer stall_below = 12;
  integer flip = 15;
  logic [5:0] settled_code = 6'd63;

  always @(code) settled_code <= #(settle) code;

  always @(posedge ref_clock) begin
    if (settled_code >= stall_below) begin
      pd_early <= #(line_and_resolve) (settled_code >= flip);
      pd_decided <= #(line_and_resolve) ~pd_decided;
    end
  end

  // Track the lowest code after lock
  integer lowest_after_lock = 64;

  always @(posedge clk_word)
    if (locked === 1'b1 && code < lowest_after_lock)
      lowest_after_lock = code;

  // Run the loop from reset until it has tracked for 20 updates
  task automatic run_loop(input real settle_ps);
    integer tracked;
    settle = settle_ps;
    lowest_after_lock = 64;
    rst_n = 1'b0;
    repeat (4) @(negedge clk_word);
    rst_n = 1'b1;
    wait (locked === 1'b1 || range_error === 1'b1);
    tracked = 0;
    while (tracked < 20 && range_error !== 1'b1) begin
      @(posedge clk_word);
      if (update === 1'b1) tracked = tracked + 1;
    end
    $display("dll_window: %s: settling %0.1f ns, lowest code after lock %0d, code %0d, range error %0d",
             case_name, settle_ps / 1000.0, lowest_after_lock, code, range_error);
  endtask

  initial begin
    case_name = "settles_at_ss_locks_at_the_flip";
    cases = cases + 1;
    run_loop(18300.0);
    check(range_error === 1'b0, "no range error");
    check(lowest_after_lock >= flip - 1 && code >= flip - 1 && code <= flip, "tracks over the flip, never on a stalled code");

    case_name = "settles_just_before_the_window_locks_at_the_flip";
    cases = cases + 1;
    run_loop(27500.0);
    check(range_error === 1'b0, "no range error");
    check(lowest_after_lock >= flip - 1 && code >= flip - 1 && code <= flip, "tracks over the flip, never on a stalled code");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
