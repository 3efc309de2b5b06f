// Logic and model harness
`timescale 1ps/1fs

module levar_harness;

  localparam real PERIOD = 1250.0;
  localparam real UI = 625.0;

  // Clocks, the word clock rising on every eighth reference edge
  logic ref_clock = 1'b0;
  logic clk_word = 1'b0;
  logic rst_n;
  integer reference_count = 0;

  // Assert reset at time 0 with an edge, so the asynchronous reset acts at once
  initial rst_n = 1'b0;

  always #(PERIOD / 2.0) begin
    ref_clock = ~ref_clock;
    if (ref_clock) begin
      if (reference_count % 4 == 0)
        clk_word = ~clk_word;
      reference_count = reference_count + 1;
    end
  end

  // Logic and model
  logic [5:0] reg_address = 6'd0;
  logic reg_write = 1'b0;
  logic [15:0] reg_write_data = 16'd0;
  logic [15:0] reg_read_data;
  logic train_start = 1'b0;
  logic train_done, train_busy, dll_locked, dll_range_error, gate_timeout, step_timeout;
  logic [15:0] cal_fail, deskew_flag;
  logic cal, gate_start, gate_search;
  logic [2:0] gate_ref_cycles, gate_tap, coarse_tap;

  // Nets, so that a bench may force a read from the DRAM alone
  wire read_request;
  wire [2:0] read_pattern;
  logic [5:0] gate_length_cycles, dll_code, slave_code;
  logic [47:0] vref_code, trim_rise, trim_fall;
  logic [39:0] deskew_code;
  logic [23:0] phase_rise, phase_fall;
  logic [15:0] start_rise, start_fall;
  logic rclk200, pd_early, pd_decided;
  logic [31:0] data_rise, data_fall;
  logic [127:0] read_word;
  logic read_valid, prbs_locked;
  logic [15:0] prbs_errors;

  model_params model_params ();

  levar_logic logic_top (.*);

  byte_model byte_model (.*);

  // Release reset on a word clock's falling edge, so the logic leaves it on a rising one
  real reset_release = 0.0;

  task automatic reset();
    rst_n = 1'b0;
    #(50000.0);
    @(negedge clk_word);
    rst_n = 1'b1;
    reset_release = $realtime;
  endtask

  // Register access on the word clock
  task automatic write_register(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk_word);
    reg_address = address;
    reg_write_data = data;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] data);
    @(negedge clk_word);
    reg_address = address;
    #1;
    data = reg_read_data;
  endtask

  // Train from reset, within a limit of simulated time
  real train_time_us = 0.0;
  bit train_finished = 0;

  task automatic train(input real limit_us);
    real started;
    train_finished = 0;
    @(negedge clk_word);
    train_start = 1'b1;
    @(negedge clk_word);
    train_start = 1'b0;
    started = $realtime;
    while (!train_done && ($realtime - started) < limit_us * 1.0e6)
      @(negedge clk_word);
    train_finished = train_done;
    train_time_us = ($realtime - reset_release) / 1.0e6;
  endtask

  // Run the PRBS checker on the logic's own bursts
  integer checked_bursts = 0;
  always @(posedge clk_word)
    if (read_valid === 1'b1)
      checked_bursts = checked_bursts + 1;

  task automatic check_prbs(input integer bursts, output logic [15:0] errors, output logic locked);
    integer first;
    real started;
    write_register(6'h00, 16'h000a);
    first = checked_bursts;
    started = $realtime;
    while (checked_bursts - first < bursts && ($realtime - started) < 200.0e6)
      @(negedge clk_word);
    read_register(6'h07, errors);
    locked = prbs_locked;
    write_register(6'h00, 16'h0000);
  endtask

  // Compare every burst read with the one the DRAM sent, while comparing is on
  bit comparing = 0;
  integer compared_bursts = 0;
  integer mismatched_bits = 0;
  logic [127:0] difference;

  // One burst is in flight at a time, so the word read is the DRAM's latest burst
  always @(posedge clk_word)
    if (read_valid === 1'b1 && comparing) begin
      difference = read_word ^ byte_model.dram.sent_word[(byte_model.dram.bursts - 1) % byte_model.dram.RECORD];
      mismatched_bits = mismatched_bits + $countones(difference);
      compared_bursts = compared_bursts + 1;
    end

  // Count the strobe edges that pass each gate opening, and time its close after the last edge
  integer gate_openings = 0;
  integer misplaced_gates = 0;
  integer passed_edges = 0;
  real last_falling_edge = 0.0;
  real close_after_last_edge = 0.0;
  bit checking_gate = 0;

  always @(posedge byte_model.gate_open)
    passed_edges = 0;

  always @(posedge byte_model.gated)
    passed_edges = passed_edges + 1;

  always @(negedge byte_model.received)
    if (byte_model.gate_open)
      last_falling_edge = $realtime;

  always @(negedge byte_model.gate_open) begin
    close_after_last_edge = $realtime - last_falling_edge;
    if (checking_gate) begin
      gate_openings = gate_openings + 1;
      if (passed_edges != 10) begin
        misplaced_gates = misplaced_gates + 1;
        $display("harness: a gate opening passed %0d rising strobe edges, not 10", passed_edges);
      end
    end
  end

  // Record each slicer's sampling instants while measuring
  localparam integer SAMPLES = 1024;
  bit recording = 0;
  real sample_time [0:15][0:SAMPLES-1];
  integer sample_count [0:15];

  integer slicer_index;
  initial
    for (slicer_index = 0; slicer_index < 16; slicer_index = slicer_index + 1)
      sample_count[slicer_index] = 0;

  genvar lane;
  generate
    for (lane = 0; lane < 8; lane = lane + 1) begin : record
      always @(posedge byte_model.dq_lane[lane].dq_slice.clock_rise)
        if (recording && sample_count[lane] < SAMPLES) begin
          sample_time[lane][sample_count[lane]] = $realtime + byte_model.dq_lane[lane].dq_slice.slicer_rise.aperture;
          sample_count[lane] = sample_count[lane] + 1;
        end
      always @(posedge byte_model.dq_lane[lane].dq_slice.clock_fall)
        if (recording && sample_count[8 + lane] < SAMPLES) begin
          sample_time[8 + lane][sample_count[8 + lane]] = $realtime + byte_model.dq_lane[lane].dq_slice.slicer_fall.aperture;
          sample_count[8 + lane] = sample_count[8 + lane] + 1;
        end
    end
  endgenerate

  // Differential preamp output of one DQ
  function real slicer_input(input integer which_lane, input real t);
    case (which_lane)
      0: slicer_input = byte_model.dq_lane[0].dq_slice.preamp.output_voltage(t);
      1: slicer_input = byte_model.dq_lane[1].dq_slice.preamp.output_voltage(t);
      2: slicer_input = byte_model.dq_lane[2].dq_slice.preamp.output_voltage(t);
      3: slicer_input = byte_model.dq_lane[3].dq_slice.preamp.output_voltage(t);
      4: slicer_input = byte_model.dq_lane[4].dq_slice.preamp.output_voltage(t);
      5: slicer_input = byte_model.dq_lane[5].dq_slice.preamp.output_voltage(t);
      6: slicer_input = byte_model.dq_lane[6].dq_slice.preamp.output_voltage(t);
      default: slicer_input = byte_model.dq_lane[7].dq_slice.preamp.output_voltage(t);
    endcase
  endfunction

  // Distance from t to the first 0 V crossing in one direction, searched up to a limit.
  // Steps of 8 ps are interpolated linearly, which holds on edges of 100 ps and more.
  localparam real SCAN_STEP = 8.0;

  function real crossing_distance(input integer which_lane, input real t, input real direction, input real limit);
    real reference;
    real previous;
    real following;
    real distance;
    reference = slicer_input(which_lane, t);
    previous = reference;
    crossing_distance = limit;

    // Skip an instance whose level at the present limit has not crossed.
    // This misses a crossing that returns within the limit, which a smooth eye does not give.
    if (limit < 1.5 * UI) begin
      following = slicer_input(which_lane, t + direction * limit);
      if ((following > 0.0) == (reference > 0.0))
        return limit;
    end

    for (distance = SCAN_STEP; distance <= limit + SCAN_STEP; distance = distance + SCAN_STEP) begin
      following = slicer_input(which_lane, t + direction * distance);
      if ((following > 0.0) != (reference > 0.0)) begin
        crossing_distance = distance - SCAN_STEP + SCAN_STEP * previous / (previous - following);
        if (crossing_distance > limit)
          crossing_distance = limit;
        break;
      end
      previous = following;
    end
  endfunction

  // Measure each slicer's eye at 0 V around its own sampling instants on data bits
  real eye_left [0:15];
  real eye_right [0:15];
  real sampling_phase [0:15];
  real eye_centre [0:15];
  integer eye_instances [0:15];

  task automatic measure_slicer(input integer slicer);
    integer which_lane;
    integer k;
    integer burst;
    real flight;
    real bit_start;
    real position;
    real left;
    real right;
    real phase_sum;
    which_lane = slicer % 8;
    flight = byte_model.channel_dqs_delay + byte_model.dram.skew[which_lane];
    eye_left[slicer] = 1.5 * UI;
    eye_right[slicer] = 1.5 * UI;
    phase_sum = 0.0;
    eye_instances[slicer] = 0;
    burst = 0;
    for (k = 0; k < sample_count[slicer]; k = k + 1) begin
      while (burst + 1 < byte_model.dram.bursts
             && byte_model.dram.data_start[burst + 1] + flight <= sample_time[slicer][k])
        burst = burst + 1;
      bit_start = byte_model.dram.data_start[burst] + flight;
      position = (sample_time[slicer][k] - bit_start) / UI;
      if (position >= 0.0 && position < 16.0) begin
        left = crossing_distance(which_lane, sample_time[slicer][k], -1.0, eye_left[slicer]);
        right = crossing_distance(which_lane, sample_time[slicer][k], 1.0, eye_right[slicer]);
        if (left < eye_left[slicer])
          eye_left[slicer] = left;
        if (right < eye_right[slicer])
          eye_right[slicer] = right;
        phase_sum = phase_sum + (position - $floor(position)) * UI;
        eye_instances[slicer] = eye_instances[slicer] + 1;
      end
    end
    if (eye_instances[slicer] > 0)
      sampling_phase[slicer] = phase_sum / eye_instances[slicer];
    else
      sampling_phase[slicer] = 0.0;
    eye_centre[slicer] = sampling_phase[slicer] + (eye_right[slicer] - eye_left[slicer]) / 2.0;
  endtask

  // Find each slicer's worst sampling edge against the middle of its folded eye at 0 V
  // The eye's edges are the latest crossing before and the earliest after any sampling instant, each in the
  // instant's bit, so the eye does not depend on where the slicer samples. Every instant from each burst's first
  // bit counts, and the worst is the signed error of largest size.
  real edge_eye_start [0:15];
  real edge_eye_end [0:15];
  real worst_edge_error [0:15];
  real earliest_edge_error [0:15];
  real latest_edge_error [0:15];
  integer worst_edge_instances [0:15];

  task automatic measure_worst_edge(input integer slicer);
    integer which_lane;
    integer k;
    integer burst;
    real flight;
    real bit_start;
    real position;
    real phase;
    real limit;
    real error;
    which_lane = slicer % 8;
    flight = byte_model.channel_dqs_delay + byte_model.dram.skew[which_lane];
    edge_eye_start[slicer] = -1.5 * UI;
    edge_eye_end[slicer] = 2.5 * UI;
    worst_edge_instances[slicer] = 0;

    // Bound the eye by every instant's nearest crossings
    burst = 0;
    for (k = 0; k < sample_count[slicer]; k = k + 1) begin
      while (burst + 1 < byte_model.dram.bursts
             && byte_model.dram.data_start[burst + 1] + flight <= sample_time[slicer][k])
        burst = burst + 1;
      bit_start = byte_model.dram.data_start[burst] + flight;
      position = (sample_time[slicer][k] - bit_start) / UI;
      if (position >= 0.0 && position < 16.0) begin
        phase = (position - $floor(position)) * UI;
        limit = phase - edge_eye_start[slicer];
        if (limit > 0.0)
          edge_eye_start[slicer] = phase - crossing_distance(which_lane, sample_time[slicer][k], -1.0, limit);
        limit = edge_eye_end[slicer] - phase;
        if (limit > 0.0)
          edge_eye_end[slicer] = phase + crossing_distance(which_lane, sample_time[slicer][k], 1.0, limit);
        worst_edge_instances[slicer] = worst_edge_instances[slicer] + 1;
      end
    end
    if (worst_edge_instances[slicer] == 0)
      $fatal(1, "harness: slicer %0d sampled no data bit, so it has no worst edge", slicer);
    if (edge_eye_end[slicer] <= edge_eye_start[slicer])
      $fatal(1, "harness: slicer %0d's eye does not open at 0 V", slicer);

    // Take the instant farthest from the eye's middle, and the earliest and latest
    worst_edge_error[slicer] = 0.0;
    earliest_edge_error[slicer] = 1.0e9;
    latest_edge_error[slicer] = -1.0e9;
    burst = 0;
    for (k = 0; k < sample_count[slicer]; k = k + 1) begin
      while (burst + 1 < byte_model.dram.bursts
             && byte_model.dram.data_start[burst + 1] + flight <= sample_time[slicer][k])
        burst = burst + 1;
      bit_start = byte_model.dram.data_start[burst] + flight;
      position = (sample_time[slicer][k] - bit_start) / UI;
      if (position >= 0.0 && position < 16.0) begin
        error = (position - $floor(position)) * UI - (edge_eye_start[slicer] + edge_eye_end[slicer]) / 2.0;
        if ((error < 0.0 ? -error : error) > (worst_edge_error[slicer] < 0.0 ? -worst_edge_error[slicer]
                                                                              : worst_edge_error[slicer]))
          worst_edge_error[slicer] = error;
        if (error < earliest_edge_error[slicer])
          earliest_edge_error[slicer] = error;
        if (error > latest_edge_error[slicer])
          latest_edge_error[slicer] = error;
      end
    end
  endtask

  // Record the sampling instants over the PRBS checker's own bursts, then measure every slicer
  logic [15:0] measured_errors;
  logic measured_locked;

  task automatic measure(input integer bursts, input logic [15:0] slicers);
    integer slicer;
    for (slicer = 0; slicer < 16; slicer = slicer + 1)
      sample_count[slicer] = 0;
    recording = 1;
    check_prbs(bursts, measured_errors, measured_locked);
    recording = 0;
    $display("harness: %0d bursts checked, measuring eyes", checked_bursts);
    for (slicer = 0; slicer < 16; slicer = slicer + 1)
      if (slicers[slicer])
        measure_slicer(slicer);
  endtask

  // Sampling margin of one slicer, the shorter distance to its eye's edges
  function automatic real margin(input integer slicer);
    margin = eye_left[slicer] < eye_right[slicer] ? eye_left[slicer] : eye_right[slicer];
  endfunction

endmodule
