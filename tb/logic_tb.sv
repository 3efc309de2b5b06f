// Self-checking logic bench
`timescale 1ps/1fs

module logic_tb;

  localparam real LIMIT_US = 60.0;
  localparam real ROW_PS = 45.0;
  localparam real T = 1250.0;
  localparam real DRIFT_STEP = 1.015;

  levar_harness harness ();

  string case_list;
  string case_name;
  string failure;
  integer checks = 0;
  integer failed_checks = 0;

  // Record one check of the case
  task automatic check(input bit condition, input string what);
    checks = checks + 1;
    if (!condition) begin
      failed_checks = failed_checks + 1;
      $display("logic: %s: check failed: %s", case_name, what);
    end
  endtask

  // Read the case's settings
  real return_delay = 0.0;
  real receiver_offset = -0.05;
  real skew = 0.0;
  real strobe_offset = 0.0;
  real pd_aperture = 0.0;
  bit set_pd_aperture = 0;
  real offset_volts = 0.0;
  integer stuck_lane = -1;
  integer offset_slicer = -1;
  integer stall_below = -1;
  real span_low = 0.0;
  real span_high = 0.0;
  integer flip_code = -1;

  initial begin
    if (!$value$plusargs("cases=%s", case_list))
      $fatal(1, "logic: no +cases=NAME,NAME given");
    void'($value$plusargs("return_delay=%f", return_delay));
    void'($value$plusargs("receiver_offset=%f", receiver_offset));
    void'($value$plusargs("skew=%f", skew));
    void'($value$plusargs("strobe_offset=%f", strobe_offset));
    set_pd_aperture = $value$plusargs("pd_aperture=%f", pd_aperture);
    void'($value$plusargs("stuck_lane=%d", stuck_lane));
    void'($value$plusargs("offset_slicer=%d", offset_slicer));
    void'($value$plusargs("offset_volts=%f", offset_volts));
    void'($value$plusargs("stall_below=%d", stall_below));
    void'($value$plusargs("span_low=%f", span_low));
    void'($value$plusargs("span_high=%f", span_high));
    void'($value$plusargs("flip_code=%d", flip_code));
  end

  // Set the model, after its blocks have read their parameters
  integer lane;
  integer code;
  initial begin
    #1;
    harness.byte_model.return_delay = return_delay;
    harness.byte_model.receiver_offset = receiver_offset;
    for (lane = 0; lane < 8; lane = lane + 1)
      harness.byte_model.dram.skew[lane] = strobe_offset + ((lane % 2) ? -skew : skew);
    // Move the detector's aperture offset, and scale the master line so that its lock code keeps T less that offset
    if (set_pd_aperture) begin
      for (code = 0; code < 64; code = code + 1)
        harness.byte_model.master_line.table_delay[code] = harness.byte_model.master_line.table_delay[code]
          * (T - pd_aperture) / (T - harness.byte_model.phase_detector.aperture);
      harness.byte_model.phase_detector.aperture = pd_aperture;
    end
    if (offset_slicer >= 0)
      set_slicer_offset(offset_slicer, offset_volts);
    if (stall_below >= 0)
      for (code = 0; code < stall_below; code = code + 1)
        harness.byte_model.master_line.table_delay[code] = -1.0;
    if (span_high > 0.0)
      for (code = 0; code < 64; code = code + 1)
        harness.byte_model.master_line.table_delay[code] = T * span_high * $pow(span_low / span_high, code / 63.0);
    // Place the detector's flip between flip_code - 1 and flip_code, one code a DRIFT_STEP of delay
    if (flip_code >= 0)
      for (code = 0; code < 64; code = code + 1)
        harness.byte_model.master_line.table_delay[code] = (T - harness.byte_model.phase_detector.aperture)
          * $pow(DRIFT_STEP, flip_code - 0.5 - code);

    // Copy the table to the slave bias, a copy of the master's DAC, and refresh both present delays
    for (code = 0; code < 64; code = code + 1)
      harness.byte_model.slave_bias.table_delay[code] = harness.byte_model.master_line.table_delay[code];
    harness.byte_model.master_line.delay = harness.byte_model.master_line.table_delay[harness.byte_model.master_line.settled_code];
    harness.byte_model.slave_bias.delay = harness.byte_model.slave_bias.table_delay[harness.byte_model.slave_bias.settled_code];
  end

  // Move one slicer's offset, rising slicers 0 to 7 and falling 8 to 15
  task automatic set_slicer_offset(input integer slicer, input real volts);
    case (slicer)
      0: harness.byte_model.dq_lane[0].dq_slice.slicer_rise.offset = volts;
      1: harness.byte_model.dq_lane[1].dq_slice.slicer_rise.offset = volts;
      2: harness.byte_model.dq_lane[2].dq_slice.slicer_rise.offset = volts;
      3: harness.byte_model.dq_lane[3].dq_slice.slicer_rise.offset = volts;
      4: harness.byte_model.dq_lane[4].dq_slice.slicer_rise.offset = volts;
      5: harness.byte_model.dq_lane[5].dq_slice.slicer_rise.offset = volts;
      6: harness.byte_model.dq_lane[6].dq_slice.slicer_rise.offset = volts;
      7: harness.byte_model.dq_lane[7].dq_slice.slicer_rise.offset = volts;
      8: harness.byte_model.dq_lane[0].dq_slice.slicer_fall.offset = volts;
      9: harness.byte_model.dq_lane[1].dq_slice.slicer_fall.offset = volts;
      10: harness.byte_model.dq_lane[2].dq_slice.slicer_fall.offset = volts;
      11: harness.byte_model.dq_lane[3].dq_slice.slicer_fall.offset = volts;
      12: harness.byte_model.dq_lane[4].dq_slice.slicer_fall.offset = volts;
      13: harness.byte_model.dq_lane[5].dq_slice.slicer_fall.offset = volts;
      14: harness.byte_model.dq_lane[6].dq_slice.slicer_fall.offset = volts;
      default: harness.byte_model.dq_lane[7].dq_slice.slicer_fall.offset = volts;
    endcase
  endtask

  // Train once for the cases that follow a normal training
  bit trained = 0;

  task automatic ensure_trained();
    if (!trained)
      train_cleanly(0, 16'h0000);
    trained = 1;
  endtask

  // Time the DLL's first lock after each enable
  real dll_enabled_at = 0.0;
  real dll_lock_ns = -1.0;

  always @(posedge harness.logic_top.dll_enable) begin
    dll_enabled_at = $realtime;
    dll_lock_ns = -1.0;
  end

  always @(posedge harness.dll_locked)
    if (dll_lock_ns < 0.0)
      dll_lock_ns = ($realtime - dll_enabled_at) / 1000.0;

  // Train and check that training ended cleanly
  task automatic train_cleanly(input bit expect_gate_timeout, input logic [15:0] expect_cal_fail);
    harness.reset();
    harness.train(LIMIT_US);
    $display("logic: %s: trained in %0.2f us, dll_code %0d, coarse_tap %0d, cal_fail 0x%h, deskew_flag 0x%h",
             case_name, harness.train_time_us, harness.dll_code, harness.coarse_tap, harness.cal_fail, harness.deskew_flag);
    $display("logic: %s: DLL locked %0.1f ns after its enable", case_name, dll_lock_ns);
    check(harness.train_finished, "train_done within the limit");
    check(harness.train_time_us <= 40.0, "training within 40 us");
    check(!harness.step_timeout, "no step time-out");
    check(harness.gate_timeout == expect_gate_timeout, "gate time-out as expected");
    if (!expect_gate_timeout) begin
      check(harness.dll_locked && !harness.dll_range_error, "DLL locked without a range error");
      check(harness.cal_fail == expect_cal_fail, "cal_fail as expected");
      check(harness.deskew_flag == 16'h0000, "no deskew flag");
    end
  endtask

  // Check every slicer's sampling point against the model's eye centre on PRBS7
  task automatic check_sampling(input integer bursts);
    integer slicer;
    real error;
    harness.byte_model.check_bit_order = 1;
    harness.checking_gate = 1;
    harness.comparing = 1;
    harness.measure(bursts, 16'hffff);
    check(harness.measured_errors == 0 && harness.measured_locked, "PRBS7 error-free and locked");
    check(harness.mismatched_bits == 0 && harness.compared_bursts >= bursts, "every burst read as sent");
    check(harness.misplaced_gates == 0, "every gate passes exactly one burst's edges");
    $display("logic: %s: operating tap %0d, master tap %0.1f ps", case_name, harness.coarse_tap + 1, harness.byte_model.master_tap);
    for (slicer = 0; slicer < 16; slicer = slicer + 1) begin
      error = harness.sampling_phase[slicer] - harness.eye_centre[slicer];
      $display("logic: %s: slicer %0d (DQ%0d, %0s) samples %0.1f ps from its eye centre, order m = %0d",
               case_name, slicer, slicer % 8, slicer < 8 ? "rising" : "falling", error,
               harness.byte_model.bit_order(slicer % 8, slicer >= 8));
      check(error <= ROW_PS && error >= -ROW_PS, "sampling point within 45 ps of the eye centre");
    end
  endtask

  // Run the case
  logic [15:0] errors;
  logic locked;
  logic [15:0] register;

  // Run each case of the list in turn, the later ones on the first one's training
  string kinds [0:15];
  integer kind_count;
  integer index;
  integer assertions_before;

  // Count the model's assertions from time 0 for the first case, so that a failed check of the settings counts
  initial begin
    #2;
    split_cases();
    assertions_before = 0;
    for (index = 0; index < kind_count; index = index + 1) begin
      case_name = kinds[index];
      checks = 0;
      failed_checks = 0;
      $display("logic: %s: running", case_name);
      if (case_name == "train")
        run_train();
      else if (case_name == "cal_fail")
        train_cleanly(0, 16'h0001 << offset_slicer);
      else if (case_name == "no_dqs")
        run_no_dqs();
      else if (case_name == "dll_line")
        run_dll_line();
      else if (case_name == "stuck_low")
        run_stuck_low();
      else if (case_name == "vref_high")
        run_vref_high();
      else if (case_name == "gate_sweep")
        run_gate_sweep();
      else if (case_name == "bursts")
        run_bursts();
      else if (case_name == "single_burst")
        run_single_burst();
      else if (case_name == "eye_known")
        run_eye_known();
      else if (case_name == "slave_hold")
        run_slave_hold();
      else if (case_name == "dll_flip")
        run_dll_flip();
      else
        $fatal(1, "logic: unknown case %s", case_name);

      check(harness.model_params.assertion_failures == assertions_before, "no model assertion failed");
      assertions_before = harness.model_params.assertion_failures;
      if (failed_checks == 0)
        $display("logic: %s: result pass, %0d checks", case_name, checks);
      else
        $display("logic: %s: result fail, %0d of %0d checks failed", case_name, failed_checks, checks);
    end
    $finish;
  end

  // Split the comma-separated list of cases
  task automatic split_cases();
    string word;
    integer i;
    kind_count = 0;
    word = "";
    for (i = 0; i <= case_list.len(); i = i + 1) begin
      if (i == case_list.len() || case_list.substr(i, i) == ",") begin
        kinds[kind_count] = word;
        kind_count = kind_count + 1;
        word = "";
      end else
        word = {word, case_list.substr(i, i)};
    end
  endtask

  // Train at a corner's parameters and check the sampling points
  task automatic run_train();
    train_cleanly(0, 16'h0000);
    trained = 1;
    check_sampling(6);
  endtask

  // End in the gate time-out when no strobe comes
  task automatic run_no_dqs();
    harness.byte_model.dram.strobe_absent = 1;
    train_cleanly(1, 16'h0000);
  endtask

  // Lock at T less the detector's aperture offset on a wide or stalling master line
  task automatic run_dll_line();
    real target;
    real above;
    real below;
    train_cleanly(0, 16'h0000);
    target = T - harness.byte_model.phase_detector.aperture;
    above = harness.dll_code < 63 ? harness.byte_model.master_line.table_delay[harness.dll_code + 1] : 0.0;
    below = harness.dll_code > 0 ? harness.byte_model.master_line.table_delay[harness.dll_code - 1] : 1.0e9;
    $display("logic: %s: locked at code %0d, %0.1f ps against a target of %0.1f ps", case_name,
             harness.dll_code, harness.byte_model.master_delay, target);
    check(harness.byte_model.master_delay > 0.0, "the locked code does not stall");
    check(above <= target && (below < 0.0 || below >= target), "the locked code is within one code of the target");
    check_sampling(6);
  endtask

  // Count the errors of a stuck-low DQ
  task automatic run_stuck_low();
    ensure_trained();
    harness.byte_model.stuck_low = 8'h01 << stuck_lane;
    harness.check_prbs(8, errors, locked);
    $display("logic: %s: %0d PRBS errors with DQ%0d stuck low", case_name, errors, stuck_lane);
    check(errors > 0, "the checker counts the stuck-low DQ");
    harness.byte_model.stuck_low = 8'h00;
  endtask

  // Count the errors of a Vref above the eye
  task automatic run_vref_high();
    ensure_trained();
    harness.read_register(6'h10 + stuck_lane, register);
    harness.write_register(6'h10 + stuck_lane, {register[15:6], 6'd63});
    harness.check_prbs(8, errors, locked);
    harness.write_register(6'h10 + stuck_lane, register);
    $display("logic: %s: %0d PRBS errors with DQ%0d's Vref at %0.1f mV", case_name, errors, stuck_lane,
             1000.0 * harness.byte_model.dq_lane[0].dq_slice.vref_ladder.volts[63]);
    check(errors > 0, "the checker counts the errors of a Vref above the eye");
  endtask

  // Step the return delay over one word clock in T/8 steps, the receiver offset's sign alternating,
  // and check the trained gate on the offset calibration's own bursts
  task automatic run_gate_sweep();
    integer step;
    integer openings;
    integer misplaced;
    for (step = 0; step < 64; step = step + 1) begin
      harness.byte_model.return_delay = return_delay + step * T / 8.0;
      harness.byte_model.receiver_offset = (step % 2) ? 0.05 : -0.05;
      harness.checking_gate = 0;
      harness.reset();
      train_until_gate_trained();
      openings = harness.gate_openings;
      misplaced = harness.misplaced_gates;
      harness.checking_gate = 1;
      wait_openings(2);
      harness.checking_gate = 0;
      $display("logic: %s: return delay %0.1f ps, receiver offset %s, gate at 0x%h, %0d of %0d openings misplaced",
               case_name, harness.byte_model.return_delay, (step % 2) ? "positive" : "negative",
               {harness.logic_top.gate_word_delay, harness.gate_ref_cycles, harness.gate_tap},
               harness.misplaced_gates - misplaced, harness.gate_openings - openings);
      check(!harness.gate_timeout, "no gate time-out");
      check(harness.gate_openings - openings == 2 && harness.misplaced_gates == misplaced,
            "both openings pass exactly one burst's edges");
    end
  endtask

  // Train through the DLL and the gate only
  task automatic train_until_gate_trained();
    real started;
    @(negedge harness.clk_word);
    harness.train_start = 1'b1;
    @(negedge harness.clk_word);
    harness.train_start = 1'b0;
    started = $realtime;
    while (!harness.logic_top.sequencer.offset_start && !harness.train_done && ($realtime - started) < LIMIT_US * 1.0e6)
      @(posedge harness.clk_word);
  endtask

  // Wait for a count of checked gate openings, within a limit
  task automatic wait_openings(input integer count);
    integer first;
    real started;
    first = harness.gate_openings;
    started = $realtime;
    while (harness.gate_openings - first < count && ($realtime - started) < 10.0e6)
      @(posedge harness.clk_word);
  endtask

  // Read three bursts with unequal gaps, each framed alike
  task automatic run_bursts();
    integer burst;
    integer gap [0:2];
    gap[0] = 0;
    gap[1] = 3;
    gap[2] = 17;
    ensure_trained();
    clear_counts();
    harness.checking_gate = 1;
    harness.comparing = 1;
    for (burst = 0; burst < 3; burst = burst + 1) begin
      repeat (gap[burst]) @(negedge harness.clk_word);
      harness.write_register(6'h00, 16'h0002);
      @(posedge harness.read_request);
      harness.write_register(6'h00, 16'h0000);
      wait_reads(1);
    end
    $display("logic: %s: %0d bursts compared, %0d bits differ, %0d of %0d openings misplaced", case_name,
             harness.compared_bursts, harness.mismatched_bits, harness.misplaced_gates, harness.gate_openings);
    check(harness.compared_bursts == 3 && harness.mismatched_bits == 0, "all three bursts read as sent");
    check(harness.misplaced_gates == 0, "every gate passes exactly one burst's edges");
  endtask

  // Clear the harness's burst and gate counts once the burst in flight has been read
  task automatic clear_counts();
    #(1.0e6);
    harness.comparing = 0;
    harness.checking_gate = 0;
    harness.compared_bursts = 0;
    harness.mismatched_bits = 0;
    harness.gate_openings = 0;
    harness.misplaced_gates = 0;
  endtask

  // Wait for a count of compared bursts, within a limit
  task automatic wait_reads(input integer count);
    integer first;
    real started;
    first = harness.compared_bursts;
    started = $realtime;
    while (harness.compared_bursts - first < count && ($realtime - started) < 10.0e6)
      @(posedge harness.clk_word);
  endtask

  // Carry one burst whole into the FIFO with m = 4 and the gate closing at its earliest allowed point
  task automatic run_single_burst();
    integer position;
    integer shift;
    integer slicer;
    real tap;
    ensure_trained();
    clear_counts();
    harness.comparing = 1;
    harness.byte_model.check_bit_order = 1;
    harness.check_prbs(1, errors, locked);

    // Let the burst in flight finish before moving the gate
    #(1.0e6);
    tap = harness.byte_model.master_tap;
    harness.read_register(6'h06, register);
    position = register[9:0];
    shift = $rtoi($floor((harness.close_after_last_edge - 1400.0) / tap));
    $display("logic: %s: trained gate closes %0.1f ps after the last strobe edge, moved %0d taps of %0.1f ps earlier",
             case_name, harness.close_after_last_edge, shift, tap);
    check(shift >= 0, "the trained gate closes at least 1.4 ns after the last strobe edge");
    if (shift > 0)
      harness.write_register(6'h06, {register[15:10], 10'(position - shift)});
    harness.read_register(6'h06, register);
    $display("logic: %s: gate register 0x%h", case_name, register);
    harness.checking_gate = 1;
    harness.mismatched_bits = 0;
    harness.compared_bursts = 0;
    harness.check_prbs(1, errors, locked);
    #(1.0e6);
    $display("logic: %s: gate closes %0.1f ps after the last strobe edge, %0d bits differ", case_name,
             harness.close_after_last_edge, harness.mismatched_bits);
    check(harness.close_after_last_edge >= 1400.0 && harness.close_after_last_edge < 1400.0 + tap,
          "the gate closes within one tap after 1.4 ns");
    check(harness.compared_bursts >= 1 && harness.mismatched_bits == 0, "all 16 bits of every DQ reach the FIFO");
    check(harness.misplaced_gates == 0, "the gate passes exactly one burst's edges");
    for (slicer = 0; slicer < 16; slicer = slicer + 1)
      check(harness.byte_model.bit_order(slicer % 8, slicer >= 8) == 4, "every slicer has m = 4");
  endtask

  // Measure eyes of known width and centre on a trapezoid channel, with the logic held in reset.
  // Every 0 V crossing lies on a bit boundary, so a sampling instant at phase p of its bit
  // sees its eye's edges p before and one UI less p after it.
  task automatic run_eye_known();
    integer burst;
    integer slicer;
    real phase [0:1];
    real expected_margin;
    phase[0] = 200.0;
    phase[1] = 500.0;

    // Send eight PRBS7 bursts from the DRAM alone
    force harness.read_pattern = 3'd4;
    for (burst = 0; burst < 8; burst = burst + 1) begin
      @(negedge harness.clk_word);
      force harness.read_request = 1'b1;
      @(negedge harness.clk_word);
      force harness.read_request = 1'b0;
      repeat (6) @(negedge harness.clk_word);
    end
    #(100000.0);
    release harness.read_request;
    release harness.read_pattern;

    // Place DQ1's sampling instants, the rising slicer early in each bit and the falling one late
    foreach (phase[edge_index]) begin
      slicer = 1 + 8 * edge_index;
      place_samples(slicer, phase[edge_index]);
      harness.measure_slicer(slicer);
      expected_margin = phase[edge_index] < T / 2.0 - phase[edge_index] ? phase[edge_index] : T / 2.0 - phase[edge_index];
      $display("logic: %s: slicer %0d at %0.1f ps: edges %0.2f ps before and %0.2f ps after, centre %0.2f ps, margin %0.2f ps, %0d bits",
               case_name, slicer, harness.sampling_phase[slicer], harness.eye_left[slicer], harness.eye_right[slicer],
               harness.eye_centre[slicer], harness.margin(slicer), harness.eye_instances[slicer]);
      check(harness.eye_instances[slicer] == 128, "every placed instant measured");
      check(near(harness.eye_left[slicer], phase[edge_index]), "left edge at the bit boundary");
      check(near(harness.eye_right[slicer], T / 2.0 - phase[edge_index]), "right edge at the next bit boundary");
      check(near(harness.eye_centre[slicer], T / 4.0), "centre half a UI after the boundary");
      check(near(harness.margin(slicer), expected_margin), "margin the shorter distance");
    end

    // Alternate each slicer's instants between two phases, the larger error late on the rising slicer and early
    // on the falling one, and find the worst edge against the eye's middle at 312.5 ps
    foreach (phase[edge_index]) begin
      slicer = 1 + 8 * edge_index;
      place_two_phases(slicer, edge_index ? 200.0 : 250.0, edge_index ? 380.0 : 420.0);
      harness.measure_worst_edge(slicer);
      $display("logic: %s: slicer %0d: eye from %0.2f to %0.2f ps, worst edge %0.2f ps from its middle, %0d bits",
               case_name, slicer, harness.edge_eye_start[slicer], harness.edge_eye_end[slicer],
               harness.worst_edge_error[slicer], harness.worst_edge_instances[slicer]);
      check(harness.worst_edge_instances[slicer] == 128, "every placed instant in the worst edge");
      check(near(harness.edge_eye_start[slicer], 0.0) && near(harness.edge_eye_end[slicer], T / 2.0),
            "eye edges on the bit boundaries");
      check(near(harness.worst_edge_error[slicer], edge_index ? -112.5 : 107.5), "worst edge signed and largest");
    end
  endtask

  // Place instants at one phase in even bits and another in odd bits
  task automatic place_two_phases(input integer slicer, input real even_phase, input real odd_phase);
    integer burst;
    integer bit_index;
    real flight;
    flight = harness.byte_model.channel_dqs_delay + harness.byte_model.dram.skew[slicer % 8];
    harness.sample_count[slicer] = 0;
    for (burst = 0; burst < harness.byte_model.dram.bursts; burst = burst + 1)
      for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin
        harness.sample_time[slicer][harness.sample_count[slicer]] = harness.byte_model.dram.data_start[burst]
          + flight + bit_index * T / 2.0 + (bit_index % 2 ? odd_phase : even_phase);
        harness.sample_count[slicer] = harness.sample_count[slicer] + 1;
      end
  endtask

  // Place one sampling instant at a phase of every data bit of the DRAM's bursts
  task automatic place_samples(input integer slicer, input real phase);
    integer burst;
    integer bit_index;
    real flight;
    flight = harness.byte_model.channel_dqs_delay + harness.byte_model.dram.skew[slicer % 8];
    harness.sample_count[slicer] = 0;
    for (burst = 0; burst < harness.byte_model.dram.bursts; burst = burst + 1)
      for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin
        harness.sample_time[slicer][harness.sample_count[slicer]] =
          harness.byte_model.dram.data_start[burst] + flight + bit_index * T / 2.0 + phase;
        harness.sample_count[slicer] = harness.sample_count[slicer] + 1;
      end
  endtask

  // Compare two times within half a picosecond
  function automatic bit near(input real value, input real expected);
    near = value - expected < 0.5 && expected - value < 0.5;
  endfunction

  // Record the slave code that the filter takes at each lock, and the master's range after it
  integer slave_taken = -1;
  integer master_at_take = -1;
  integer master_low = 64;
  integer master_high = -1;

  always @(posedge harness.logic_top.slave_filter.taken) begin
    @(negedge harness.clk_word);
    slave_taken = harness.slave_code;
    master_at_take = harness.dll_code;
    master_low = 64;
    master_high = -1;
  end

  // Record the master codes at the loop's updates

  integer master_now;

  always @(posedge harness.clk_word)
    if (harness.logic_top.dll_update === 1'b1) begin
      master_now = harness.dll_code;
      if (master_now < master_low)
        master_low = master_now;
      if (master_now > master_high)
        master_high = master_now;
    end

  // Slow the master line and the lines on the slave bias alike by one code's delay
  task automatic drift_one_code();
    integer step_code;
    for (step_code = 0; step_code < 64; step_code = step_code + 1) begin
      harness.byte_model.master_line.table_delay[step_code] = harness.byte_model.master_line.table_delay[step_code] * DRIFT_STEP;
      harness.byte_model.slave_bias.table_delay[step_code] = harness.byte_model.slave_bias.table_delay[step_code] * DRIFT_STEP;
    end
    harness.byte_model.master_line.delay = harness.byte_model.master_line.table_delay[harness.byte_model.master_line.settled_code];
    harness.byte_model.slave_bias.delay = harness.byte_model.slave_bias.table_delay[harness.byte_model.slave_bias.settled_code];
  endtask

  // Run PRBS7 bursts back to back, drifting one code after every drift_every bursts, drifts times
  task automatic run_drifting_prbs(input integer bursts, input integer drifts, input integer drift_every);
    integer first;
    integer done_drifts;
    real started;
    harness.write_register(6'h00, 16'h000a);
    first = harness.checked_bursts;
    done_drifts = 0;
    started = $realtime;
    while (harness.checked_bursts - first < bursts && ($realtime - started) < 200.0e6) begin
      @(negedge harness.clk_word);
      if (done_drifts < drifts && harness.checked_bursts - first >= (done_drifts + 1) * drift_every) begin
        drift_one_code();
        done_drifts = done_drifts + 1;
        $display("logic: %s: lines slowed by one code after burst %0d, dll_code %0d, slave_code %0d",
                 case_name, harness.checked_bursts - first, harness.dll_code, harness.slave_code);
      end
    end
    harness.read_register(6'h07, errors);
    locked = harness.prbs_locked;
    harness.write_register(6'h00, 16'h0000);
    #(1.0e6);
  endtask

  // Step the slave code only between bursts while the lines drift thirteen codes under back-to-back reads
  task automatic run_slave_hold();
    integer steps;
    integer steps_in_burst;
    ensure_trained();
    clear_counts();
    harness.comparing = 1;
    harness.checking_gate = 1;
    steps = harness.byte_model.slave_steps;
    steps_in_burst = harness.byte_model.slave_steps_in_burst;

    // Drift after every fifth burst, so that the filter's steps fall at every phase of the bursts.
    // The reads come every 13 word clocks and the loop updates every six, so five reads, 65 word clocks,
    // move the update by one word clock against the reads. Drifts three bursts apart put every step at
    // one of two phases, and drifts four apart at one of three, all between bursts on the tt parameter
    // file of the standard-threshold front end, and a filter that ignores quiet then went unseen.
    run_drifting_prbs(65, 13, 5);
    harness.read_register(6'h0d, register);
    $display("logic: %s: %0d slave code steps, %0d inside a burst, slave_code %0d (register %0d), dll_code %0d, %0d PRBS errors, %0d bits differ",
             case_name, harness.byte_model.slave_steps - steps, harness.byte_model.slave_steps_in_burst - steps_in_burst,
             harness.slave_code, register[5:0], harness.dll_code, errors, harness.mismatched_bits);
    check(harness.byte_model.slave_steps - steps >= 12, "the slave code stepped at least twelve times");
    check(harness.byte_model.slave_steps_in_burst == steps_in_burst, "no slave code step inside a burst");
    check(register[5:0] == harness.slave_code, "the register reads the slave code");
    check(harness.slave_code + 1 >= harness.dll_code && harness.slave_code <= harness.dll_code + 1,
          "the slave code ends within one code of the master's");
    check(errors == 0 && locked && harness.mismatched_bits == 0, "PRBS7 error-free through the drift");
    check(harness.misplaced_gates == 0, "every gate passes exactly one burst's edges");
  endtask

  // Take the master's code at lock with the flip at flip_code, hold it through the dither, and
  // follow a drift of one code between bursts
  task automatic run_dll_flip();
    integer steps;
    integer steps_in_burst;
    train_cleanly(0, 16'h0000);
    trained = 1;
    $display("logic: %s: slave took %0d with the master at %0d; after training slave_code %0d, dll_code %0d, updates in %0d to %0d",
             case_name, slave_taken, master_at_take, harness.slave_code, harness.dll_code, master_low, master_high);
    check(master_at_take == flip_code && slave_taken == flip_code, "the slave takes the flip code when tracking starts");
    check(master_low == flip_code - 1 && master_high == flip_code, "the master dithers over the flip");
    check(harness.slave_code == flip_code, "the slave holds the flip code through the dither");

    // Dither over the flip
    master_low = 64;
    master_high = -1;
    clear_counts();
    harness.comparing = 1;
    harness.checking_gate = 1;
    steps = harness.byte_model.slave_steps;
    steps_in_burst = harness.byte_model.slave_steps_in_burst;
    run_drifting_prbs(24, 1, 8);
    $display("logic: %s: after the drift slave_code %0d, dll_code %0d, updates in %0d to %0d, %0d slave steps, %0d inside a burst, %0d PRBS errors",
             case_name, harness.slave_code, harness.dll_code, master_low, master_high,
             harness.byte_model.slave_steps - steps, harness.byte_model.slave_steps_in_burst - steps_in_burst, errors);
    check(harness.slave_code == flip_code + 1, "the slave follows the drift by one code");
    check(harness.byte_model.slave_steps - steps == 1, "the slave steps once");
    check(harness.byte_model.slave_steps_in_burst == steps_in_burst, "no slave code step inside a burst");
    check(errors == 0 && locked && harness.mismatched_bits == 0, "PRBS7 error-free through the drift");

    // Sample at the trained points again on the drifted line
    check_sampling(6);
  endtask

endmodule
