// Slave code filter unit test
`timescale 1ns / 1ps

module slave_code_tb;

  // Word clock, 100 MHz
  logic clk_word = 1'b0;
  always #5 clk_word = ~clk_word;

  integer cases = 0;
  integer failures = 0;
  string case_name;

  // Record one check
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("slave_code: %s: check failed: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    cases = cases + 1;
    $display("slave_code: %s", name);
  endtask

  // Filter driven by hand
  logic       rst_n = 1'b0;
  logic [5:0] master_code = 6'd0;
  logic       locked = 1'b0;
  logic       update = 1'b0;
  logic       quiet = 1'b1;
  logic [5:0] code;

  slave_code filter (
    .clk_word(clk_word), .rst_n(rst_n), .master_code(master_code), .locked(locked),
    .update(update), .quiet(quiet), .code(code)
  );

  // Count the filter's code steps and the largest one
  integer steps = 0;
  integer largest_step = 0;
  logic [5:0] previous_code;

  always @(posedge clk_word) begin
    #1;
    if (rst_n && code !== previous_code && previous_code !== 6'bx) begin
      steps = steps + 1;
      if ((code > previous_code ? code - previous_code : previous_code - code) > largest_step)
        largest_step = code > previous_code ? code - previous_code : previous_code - code;
    end
    previous_code = code;
  end

  // Reset the filter
  task automatic reset_filter();
    @(negedge clk_word);
    rst_n = 1'b0;
    locked = 1'b0;
    update = 1'b0;
    quiet = 1'b1;
    @(negedge clk_word);
    rst_n = 1'b1;
  endtask

  // Lock with the master at a code, and let the filter take it
  task automatic lock_at(input logic [5:0] value);
    @(negedge clk_word);
    master_code = value;
    locked = 1'b1;
    repeat (2) @(negedge clk_word);
  endtask

  // One loop update with a new master code, six word clocks apart as in dll_loop
  task automatic update_to(input logic [5:0] value);
    @(negedge clk_word);
    master_code = value;
    update = 1'b1;
    @(negedge clk_word);
    update = 1'b0;
    repeat (4) @(negedge clk_word);
  endtask

  // Dither the master between two codes for a count of updates
  task automatic dither(input logic [5:0] first, input logic [5:0] second, input integer updates);
    integer n;
    for (n = 0; n < updates; n = n + 1)
      update_to(n % 2 ? second : first);
  endtask

  // Loop and filter together, with a detector that says early at its flip code and above
  logic       loop_rst_n = 1'b0;
  logic       pd_early;
  logic       pd_decided = 1'b0;
  logic [5:0] loop_code;
  logic       loop_locked;
  logic       loop_range_error;
  logic       loop_update;
  logic [5:0] loop_slave;
  integer     flip = 18;

  always #1.25 pd_decided = ~pd_decided;
  assign pd_early = (loop_code >= flip);

  dll_loop loop (
    .clk_word(clk_word), .rst_n(loop_rst_n), .enable(1'b1), .preset(1'b0), .preset_code(6'd0),
    .pd_early(pd_early), .pd_decided(pd_decided), .code(loop_code), .locked(loop_locked),
    .range_error(loop_range_error), .update(loop_update)
  );

  slave_code loop_filter (
    .clk_word(clk_word), .rst_n(loop_rst_n), .master_code(loop_code), .locked(loop_locked),
    .update(loop_update), .quiet(1'b1), .code(loop_slave)
  );

  // Record the slave code taken at lock
  integer taken_code = -1;

  always @(posedge loop_filter.taken) begin
    #1;
    taken_code = loop_slave;
  end

  // Count the loop's updates
  integer update_count = 0;
  integer update_run = 0;
  integer longest_update_run = 0;

  always @(posedge clk_word) begin
    if (loop_update === 1'b1) begin
      update_count = update_count + 1;
      update_run = update_run + 1;
      if (update_run > longest_update_run)
        longest_update_run = update_run;
    end else
      update_run = 0;
  end

  // Run the loop from reset with the flip at a code until it has tracked for a count of updates
  task automatic run_loop(input integer flip_code, input integer track_updates);
    integer first;
    flip = flip_code;
    @(negedge clk_word);
    loop_rst_n = 1'b0;
    @(negedge clk_word);
    loop_rst_n = 1'b1;
    wait (loop_locked === 1'b1 || loop_range_error === 1'b1);
    first = update_count;
    while (update_count - first < track_updates)
      @(negedge clk_word);
  endtask

  integer n;
  integer count_before;
  integer steps_before;

  initial begin
    $display("slave_code: filter driven by hand");

    begin_case("reset_code_is_the_shortest_delay");
    reset_filter();
    check(code == 6'd63, "code 63 in reset");

    begin_case("takes_the_master_code_at_lock");
    lock_at(6'd18);
    check(code == 6'd18, "code 18 after lock at 18");

    begin_case("holds_the_upper_code_of_a_dither_below");
    steps_before = steps;
    dither(6'd17, 6'd18, 20);
    check(code == 6'd18 && steps == steps_before, "code 18, no step, over 20 updates at 17 and 18");

    begin_case("follows_a_drift_of_one_code_up");
    steps_before = steps;
    dither(6'd18, 6'd19, 4);
    check(code == 6'd19, "code 19 after 4 updates at 18 and 19");
    dither(6'd18, 6'd19, 20);
    check(code == 6'd19 && steps == steps_before + 1, "code 19, one step in all");

    begin_case("follows_a_drift_of_one_code_down");
    steps_before = steps;
    dither(6'd17, 6'd18, 8);
    check(code == 6'd18 && steps == steps_before + 1, "code 18, one step, after 8 updates at 17 and 18");

    begin_case("one_update_aside_moves_nothing");
    steps_before = steps;
    update_to(6'd17);
    update_to(6'd25);
    update_to(6'd17);
    update_to(6'd25);
    update_to(6'd10);
    update_to(6'd18);
    update_to(6'd10);
    check(code == 6'd18 && steps == steps_before, "code 18 after updates that change side every time");

    begin_case("walks_one_code_a_step_to_a_far_dither");
    reset_filter();
    lock_at(6'd15);
    largest_step = 0;
    dither(6'd19, 6'd20, 24);
    check(code == 6'd20, "code 20 after 24 updates at 19 and 20 from 15");
    check(largest_step == 1, "every step one code");
    largest_step = 0;
    dither(6'd11, 6'd12, 24);
    check(code == 6'd12 && largest_step == 1, "code 12 after 24 updates at 11 and 12, one code a step");

    begin_case("steps_only_while_quiet");
    reset_filter();
    lock_at(6'd18);
    quiet = 1'b0;
    steps_before = steps;
    dither(6'd19, 6'd19, 12);
    check(code == 6'd18 && steps == steps_before, "no step while quiet is low");
    @(negedge clk_word);
    quiet = 1'b1;
    @(negedge clk_word);
    quiet = 1'b0;
    check(code == 6'd19 && steps == steps_before + 1, "one step in the one quiet word clock");
    dither(6'd20, 6'd20, 4);
    check(code == 6'd19, "no step while quiet is low again");
    quiet = 1'b1;

    begin_case("take_waits_for_quiet");
    reset_filter();
    quiet = 1'b0;
    lock_at(6'd25);
    repeat (10) @(negedge clk_word);
    check(code == 6'd63, "code held at 63 while quiet is low");
    quiet = 1'b1;
    @(negedge clk_word);
    check(code == 6'd25, "code 25 at the first quiet word clock");

    begin_case("unlock_holds_and_relock_takes");
    @(negedge clk_word);
    locked = 1'b0;
    master_code = 6'd40;
    repeat (6) @(negedge clk_word);
    check(code == 6'd25, "code held while unlocked");
    lock_at(6'd40);
    check(code == 6'd40, "code 40 after lock at 40");

    $display("slave_code: loop and filter from reset");

    begin_case("loop_flip_18_takes_18_and_follows_to_19");
    run_loop(18, 20);
    check(taken_code == 18, "slave takes 18 when tracking starts");
    check(loop_slave == 6'd18, "slave at 18 through the dither");
    flip = 19;
    count_before = update_count;
    while (update_count - count_before < 20)
      @(negedge clk_word);
    check(loop_slave == 6'd19, "slave at 19 after the flip drifts to 19");
    $display("slave_code: took %0d, slave %0d with the loop at %0d", taken_code, loop_slave, loop_code);

    begin_case("loop_flags_one_update_every_six_word_clocks");
    count_before = update_count;
    repeat (60) @(negedge clk_word);
    check(update_count - count_before == 10 && longest_update_run == 1, "10 single-clock updates in 60 word clocks");

    begin_case("loop_flip_58_takes_58");
    run_loop(58, 20);
    check(taken_code == 58 && loop_slave == 6'd58, "slave takes 58 and holds it");
    $display("slave_code: took %0d, slave %0d with the loop at %0d", taken_code, loop_slave, loop_code);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
