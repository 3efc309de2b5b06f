// Training on the model
`timescale 1ps/1fs

module training_tb;

  localparam real LIMIT_US = 60.0;
  localparam real JITTER_PS = 3.0;
  localparam real Q_1E12 = 7.034;
  localparam real HOT_LIMIT = 105.0;
  localparam real COLD_LIMIT = -40.0;

  levar_harness harness ();

  // Trace DQ1's codes while training, when +trace=PATH is given
  string trace_path;
  integer trace_file = 0;

  initial
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "training: cannot write the trace %s", trace_path);
      $fdisplay(trace_file, "time_ns dll_code coarse_tap vref_code deskew_code phase_rise phase_fall trim_rise trim_fall");
    end

  always @(harness.dll_code or harness.coarse_tap or harness.vref_code[11:6] or harness.deskew_code[9:5]
           or harness.phase_rise[5:3] or harness.phase_fall[5:3] or harness.trim_rise[11:6] or harness.trim_fall[11:6])
    if (trace_file != 0 && !harness.train_finished)
      $fdisplay(trace_file, "%0.3f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime / 1000.0, harness.dll_code,
                harness.coarse_tap, harness.vref_code[11:6], harness.deskew_code[9:5], harness.phase_rise[5:3],
                harness.phase_fall[5:3], harness.trim_rise[11:6], harness.trim_fall[11:6]);

  integer dq;
  integer slicer;
  real worst_margin;
  real worst_width;
  real width;
  real step;
  real phase_cold [0:1];
  real phase_trained [0:15];
  real shift [0:1][0:15];
  real worst_shift [0:1];
  real ends [0:1] = '{HOT_LIMIT, COLD_LIMIT};
  real trained_temperature;
  string side;
  logic [15:0] status;

  initial begin
    $display("training: reset, then train from the start pulse");
    harness.reset();
    harness.train(LIMIT_US);
    harness.read_register(6'h01, status);
    if (!harness.train_finished) begin
      $display("training: no train_done within %0.1f us", LIMIT_US);
      $fatal(1, "training timed out");
    end
    if (harness.gate_timeout || harness.step_timeout) begin
      $display("training: ended in a time-out, status 0x%h", status);
      $fatal(1, "training ended in a time-out");
    end

    // Print the codes
    $display("time_us = %0.3f", harness.train_time_us);
    $display("dll_code = %0d", harness.dll_code);
    $display("slave_code = %0d", harness.slave_code);
    $display("coarse_tap = %0d", harness.coarse_tap);
    $display("gate_word_delay = %0d", harness.logic_top.gate_word_delay);
    $display("gate_ref_cycles = %0d", harness.gate_ref_cycles);
    $display("gate_tap = %0d", harness.gate_tap);
    $display("gate_length_cycles = %0d", harness.gate_length_cycles);
    $display("read_latency_ps = %0.1f", harness.byte_model.read_latency);
    for (dq = 0; dq < 8; dq = dq + 1) begin
      $display("vref_code_dq%0d = %0d", dq, harness.vref_code[6 * dq +: 6]);
      $display("deskew_code_dq%0d = %0d", dq, harness.deskew_code[5 * dq +: 5]);
      $display("phase_rise_dq%0d = %0d", dq, harness.phase_rise[3 * dq +: 3]);
      $display("phase_fall_dq%0d = %0d", dq, harness.phase_fall[3 * dq +: 3]);
      $display("trim_rise_dq%0d = %0d", dq, harness.trim_rise[6 * dq +: 6]);
      $display("trim_fall_dq%0d = %0d", dq, harness.trim_fall[6 * dq +: 6]);
      $display("start_rise_dq%0d = %0d", dq, harness.start_rise[2 * dq +: 2]);
      $display("start_fall_dq%0d = %0d", dq, harness.start_fall[2 * dq +: 2]);
    end
    $display("cal_fail = 0x%h", harness.cal_fail);
    $display("deskew_flag = 0x%h", harness.deskew_flag);

    // Measure DQ1's eyes on PRBS7 at the trained codes, with the bit order checked
    $display("training: measuring on PRBS7");
    harness.byte_model.check_bit_order = 1;
    harness.measure(8, 16'hffff);
    for (slicer = 0; slicer < 16; slicer = slicer + 1)
      phase_trained[slicer] = harness.sampling_phase[slicer];
    $display("prbs_errors = %0d", harness.measured_errors);
    $display("prbs_locked = %0d", harness.measured_locked);
    for (slicer = 0; slicer < 16; slicer = slicer + 1)
      $display("bit_order_%s_dq%0d = %0d", slicer < 8 ? "rise" : "fall", slicer % 8,
               harness.byte_model.bit_order(slicer % 8, slicer >= 8));
    worst_margin = 1.0e9;
    worst_width = 1.0e9;
    foreach (phase_cold[edge_index]) begin
      slicer = 1 + 8 * edge_index;
      $display("eye_centre_%s_dq1_ps = %0.1f", edge_index ? "fall" : "rise", harness.eye_centre[slicer]);
      $display("sampling_point_%s_dq1_ps = %0.1f", edge_index ? "fall" : "rise", harness.sampling_phase[slicer]);
      $display("sampled_bits_%s_dq1 = %0d", edge_index ? "fall" : "rise", harness.eye_instances[slicer]);
      $display("eye_left_%s_dq1_ps = %0.1f", edge_index ? "fall" : "rise", harness.eye_left[slicer]);
      $display("eye_right_%s_dq1_ps = %0.1f", edge_index ? "fall" : "rise", harness.eye_right[slicer]);
      phase_cold[edge_index] = harness.sampling_phase[slicer];
      if (harness.margin(slicer) < worst_margin)
        worst_margin = harness.margin(slicer);
      width = harness.eye_left[slicer] + harness.eye_right[slicer];
      if (width < worst_width)
        worst_width = width;
    end
    $display("margin_model_ps = %0.1f", worst_margin);

    // Print each slicer's worst, earliest and latest edge against its eye's middle, from each burst's first bit
    harness.measure_worst_edge(1);
    harness.measure_worst_edge(9);
    $display("sampling_model_rise_ps = %0.1f", harness.worst_edge_error[1]);
    $display("sampling_model_fall_ps = %0.1f", harness.worst_edge_error[9]);
    $display("sampling_model_rise_earliest_ps = %0.1f", harness.earliest_edge_error[1]);
    $display("sampling_model_rise_latest_ps = %0.1f", harness.latest_edge_error[1]);
    $display("sampling_model_fall_earliest_ps = %0.1f", harness.earliest_edge_error[9]);
    $display("sampling_model_fall_latest_ps = %0.1f", harness.latest_edge_error[9]);
    $display("eye_width_dq1_ui = %0.3f", worst_width / harness.UI);
    $display("margin_1e12_ui = %0.3f", (worst_width - 2.0 * Q_1E12 * JITTER_PS) / harness.UI);

    // Step the temperature to each end of the operating range without retraining
    // A corner that sits on an end steps by 0 K that way. The drift per kelvin spans the whole range.
    trained_temperature = harness.byte_model.operating_temperature;
    foreach (ends[end_index]) begin
      // Name each end by its own string, since a conditional of unequal literals pads the shorter with a NUL
      if (end_index == 0)
        side = "hot";
      else
        side = "cold";
      step = ends[end_index] - trained_temperature;
      $display("temperature_step_%s_c = %0.1f", side, step);
      harness.byte_model.operating_temperature = ends[end_index];
      harness.measure(4, 16'hffff);
      worst_shift[end_index] = 0.0;
      for (slicer = 0; slicer < 16; slicer = slicer + 1) begin
        shift[end_index][slicer] = harness.sampling_phase[slicer] - phase_trained[slicer];
        if ((shift[end_index][slicer] < 0.0 ? -shift[end_index][slicer] : shift[end_index][slicer])
            > (worst_shift[end_index] < 0.0 ? -worst_shift[end_index] : worst_shift[end_index]))
          worst_shift[end_index] = shift[end_index][slicer];
      end
      foreach (phase_cold[edge_index])
        $display("sampling_shift_%s_%s_dq1_ps = %0.1f", side, edge_index ? "fall" : "rise",
                 shift[end_index][1 + 8 * edge_index]);
      $display("sampling_shift_%s_byte_ps = %0.1f", side, worst_shift[end_index]);
    end
    harness.byte_model.operating_temperature = trained_temperature;
    foreach (phase_cold[edge_index])
      $display("sampling_drift_%s_dq1_ps_per_k = %0.3f", edge_index ? "fall" : "rise",
               (shift[0][1 + 8 * edge_index] - shift[1][1 + 8 * edge_index]) / (ends[0] - ends[1]));
    $display("model_assertions = %0d", harness.model_params.assertion_failures);
    if (harness.model_params.assertion_failures != 0)
      $fatal(1, "model assertions failed");
    $finish;
  end

endmodule
