// Byte of the read path
`timescale 1ps/1fs

module byte_model (
  input  logic         ref_clock,      // 800 MHz reference
  input  logic         clk_word,       // reference / 8
  input  logic         rst_n,          // the logic's reset, in which the slave code may step at any time

  // Read requests
  input  logic         read_request,
  input  logic [2:0]   read_pattern,
  input  logic         cal,

  // Gate placement
  input  logic         gate_start,
  input  logic [2:0]   gate_ref_cycles,
  input  logic [2:0]   gate_tap,
  input  logic [5:0]   gate_length_cycles,
  input  logic         gate_search,    // holds the receiver's idle leg in through the gate

  // Codes, field i for DQ i
  input  logic [5:0]   dll_code,
  input  logic [2:0]   coarse_tap,
  input  logic [47:0]  vref_code,
  input  logic [39:0]  deskew_code,
  input  logic [47:0]  trim_rise,
  input  logic [47:0]  trim_fall,
  input  logic [23:0]  phase_rise,
  input  logic [23:0]  phase_fall,
  input  logic [15:0]  start_rise,
  input  logic [15:0]  start_fall,
  input  logic [5:0]   slave_code,     // biases the slave line and the deskew lines

  // Data and detector
  output logic         rclk200,
  output logic [31:0]  data_rise,
  output logic [31:0]  data_fall,
  output logic         pd_early,
  output logic         pd_decided
);

  // Settings that the bench may change, in ps, volts and C
  real read_latency = 20000.0;
  real return_delay = 0.0;
  real receiver_offset = -0.05;
  real operating_temperature;
  logic [7:0] stuck_low = 8'h00;
  bit check_bit_order = 0;

  // Take the receiver's idle leg as its least offset, 48 mV, against the strobe's +-200 mV behind the channel.
  // The block benches do not measure it, so it is a setting and not a parameter.
  real receiver_idle_offset = -0.24;

  // Inner nets
  logic read;
  logic [7:0] dq;
  real dqs_driver;
  real dqs_pad;
  logic receiver_idle;
  logic received;
  logic gate_enable;
  logic gated;
  logic gate_open;
  logic slave_out;
  logic spine_out;
  logic master_out;
  real master_delay;
  real master_tap;
  real slave_delay;
  logic [7:0] clk200;

  real channel_dqs_delay;
  real spine_delay;
  initial begin
    channel_dqs_delay = model_params.time_ps("channel_dqs_delay");
    spine_delay = model_params.time_ps("spine_delay");
    operating_temperature = model_params.value("temperature");
    read = 1'b0;
    dqs_pad = 0.0;
  end

  // Pass each read request to the DRAM at the word clock
  always @(posedge clk_word) begin
    if ($isunknown(read_request))
      model_params.fail("byte_model: read_request unknown");
    read <= read_request === 1'b1;
  end

  dram_model dram (
    .read(read), .pattern(read_pattern), .stuck_low(stuck_low),
    .read_latency(read_latency), .return_delay(return_delay), .dq(dq), .dqs(dqs_driver)
  );

  // Carry the strobe pair to the pads
  always @(dqs_driver)
    dqs_pad <= #(channel_dqs_delay) dqs_driver;

  // Strobe path shared by the byte, the receiver idle through a search gate and while the gate is closed
  assign receiver_idle = gate_search | ~gate_enable;

  dqs_rx_model dqs_rx (
    .pad(dqs_pad), .offset(receiver_offset), .idle_offset(receiver_idle_offset), .idle(receiver_idle),
    .temperature(operating_temperature), .out(received)
  );

  dqs_gate_model dqs_gate (.in(received), .en(gate_enable), .out(gated), .open(gate_open));

  slave_bias_model slave_bias (.code(slave_code), .delay(slave_delay));

  slave_line_model slave_line (.in(gated), .tap(coarse_tap), .slave_delay(slave_delay), .out(slave_out));

  spine_model spine (.in(slave_out), .out(spine_out));

  // Master line, detector and gate retimer
  master_line_model master_line (.ref_clock(ref_clock), .code(dll_code), .out(master_out), .delay(master_delay));

  phase_detector_model phase_detector (.ref_clock(ref_clock), .feedback(master_out), .early(pd_early), .decided(pd_decided));

  assign master_tap = master_delay / 8.0;

  gate_retimer_model gate_retimer (
    .clk_word(clk_word), .gate_start(gate_start), .gate_ref_cycles(gate_ref_cycles),
    .gate_tap(gate_tap), .gate_length_cycles(gate_length_cycles), .tap(master_tap), .en(gate_enable)
  );

  // Eight DQ, each between its two neighbours, the byte's ends with a quiet line
  genvar lane;
  generate
    for (lane = 0; lane < 8; lane = lane + 1) begin : dq_lane
      dq_model dq_slice (
        .victim(dq[lane]),
        .lower(lane > 0 ? dq[(lane > 0 ? lane - 1 : 0)] : 1'b0),
        .upper(lane < 7 ? dq[(lane < 7 ? lane + 1 : 7)] : 1'b0),
        .strobe(spine_out), .slave_delay(slave_delay), .gate_open(gate_open), .cal(cal),
        .vref_code(vref_code[6 * lane +: 6]), .deskew_code(deskew_code[5 * lane +: 5]),
        .trim_rise(trim_rise[6 * lane +: 6]), .trim_fall(trim_fall[6 * lane +: 6]),
        .phase_rise(phase_rise[3 * lane +: 3]), .phase_fall(phase_fall[3 * lane +: 3]),
        .start_rise(start_rise[2 * lane +: 2]), .start_fall(start_fall[2 * lane +: 2]),
        .data_rise(data_rise[4 * lane +: 4]), .data_fall(data_fall[4 * lane +: 4]),
        .clk200(clk200[lane])
      );
    end
  endgenerate

  // Take the byte's 200 MHz clock from DQ0's rising demux4
  assign rclk200 = clk200[0];

  // Deskew line's duty change at a lane's code
  function automatic real deskew_duty_change(input integer lane);
    case (lane)
      0: deskew_duty_change = dq_lane[0].dq_slice.deskew_line.duty();
      1: deskew_duty_change = dq_lane[1].dq_slice.deskew_line.duty();
      2: deskew_duty_change = dq_lane[2].dq_slice.deskew_line.duty();
      3: deskew_duty_change = dq_lane[3].dq_slice.deskew_line.duty();
      4: deskew_duty_change = dq_lane[4].dq_slice.deskew_line.duty();
      5: deskew_duty_change = dq_lane[5].dq_slice.deskew_line.duty();
      6: deskew_duty_change = dq_lane[6].dq_slice.deskew_line.duty();
      default: deskew_duty_change = dq_lane[7].dq_slice.deskew_line.duty();
    endcase
  endfunction

  // Strobe delay from the driver's edge to a slicer's sampling instant
  // A falling slicer's clock also carries every duty change: receiver, gate, slave tap, spine and deskew code.
  // Each slicer adds its own aperture, which is the same on every DQ.
  function automatic real strobe_delay(input integer lane, input bit falling);
    real total;
    total = channel_dqs_delay + dqs_rx.delay + dqs_rx.drift() + dqs_gate.delay
          + slave_line.tap_delay(coarse_tap) + spine_delay;
    case (lane)
      0: total = total + dq_lane[0].dq_slice.deskew_line.rise_delay();
      1: total = total + dq_lane[1].dq_slice.deskew_line.rise_delay();
      2: total = total + dq_lane[2].dq_slice.deskew_line.rise_delay();
      3: total = total + dq_lane[3].dq_slice.deskew_line.rise_delay();
      4: total = total + dq_lane[4].dq_slice.deskew_line.rise_delay();
      5: total = total + dq_lane[5].dq_slice.deskew_line.rise_delay();
      6: total = total + dq_lane[6].dq_slice.deskew_line.rise_delay();
      default: total = total + dq_lane[7].dq_slice.deskew_line.rise_delay();
    endcase
    case ({lane[2:0], falling})
      4'b0000: total = total + dq_lane[0].dq_slice.clock_driver.rise_delay();
      4'b0001: total = total + dq_lane[0].dq_slice.clock_driver.fall_delay();
      4'b0010: total = total + dq_lane[1].dq_slice.clock_driver.rise_delay();
      4'b0011: total = total + dq_lane[1].dq_slice.clock_driver.fall_delay();
      4'b0100: total = total + dq_lane[2].dq_slice.clock_driver.rise_delay();
      4'b0101: total = total + dq_lane[2].dq_slice.clock_driver.fall_delay();
      4'b0110: total = total + dq_lane[3].dq_slice.clock_driver.rise_delay();
      4'b0111: total = total + dq_lane[3].dq_slice.clock_driver.fall_delay();
      4'b1000: total = total + dq_lane[4].dq_slice.clock_driver.rise_delay();
      4'b1001: total = total + dq_lane[4].dq_slice.clock_driver.fall_delay();
      4'b1010: total = total + dq_lane[5].dq_slice.clock_driver.rise_delay();
      4'b1011: total = total + dq_lane[5].dq_slice.clock_driver.fall_delay();
      4'b1100: total = total + dq_lane[6].dq_slice.clock_driver.rise_delay();
      4'b1101: total = total + dq_lane[6].dq_slice.clock_driver.fall_delay();
      4'b1110: total = total + dq_lane[7].dq_slice.clock_driver.rise_delay();
      default: total = total + dq_lane[7].dq_slice.clock_driver.fall_delay();
    endcase
    if (falling)
      total = total + dqs_rx.duty_error + dqs_gate.duty_change + slave_line.duty_change[coarse_tap]
            + spine.duty_change + deskew_duty_change(lane);
    strobe_delay = total + (falling ? dq_lane[0].dq_slice.slicer_fall.aperture : dq_lane[0].dq_slice.slicer_rise.aperture);
  endfunction

  // Longest strobe path from the pads to a sampling instant
  function automatic real longest_strobe_delay();
    integer which;
    real delay;
    longest_strobe_delay = 0.0;
    for (which = 0; which < 16; which = which + 1) begin
      delay = strobe_delay(which % 8, which / 8);
      if (delay > longest_strobe_delay)
        longest_strobe_delay = delay;
    end
  endfunction

  // Assert that the slave bias holds while a burst is in the lines.
  // A burst is in them while the gate is open, and after the gate last passed an edge for the
  // longest strobe path from the pads, which bounds the lines' share. The bias moves from a code
  // step until one DAC settling time later.
  // Steps in the logic's reset are not counted.
  integer slave_steps = 0;
  integer slave_steps_in_burst = 0;
  real last_gated_edge = -1.0e12;
  real last_slave_step = -1.0e12;

  always @(gated)
    if ($realtime > 0.0) begin
      last_gated_edge = $realtime;
      if ($realtime < last_slave_step + slave_bias.settle)
        model_params.fail("byte_model: a strobe edge entered the lines while the slave bias settled");
    end

  always @(slave_code)
    if ($realtime > 0.0 && !$isunknown(slave_code) && rst_n === 1'b1) begin
      slave_steps = slave_steps + 1;
      last_slave_step = $realtime;
      if (gate_open || $realtime < last_gated_edge + longest_strobe_delay()) begin
        slave_steps_in_burst = slave_steps_in_burst + 1;
        model_params.fail($sformatf("byte_model: slave code changed to %0d while a burst was in the lines",
                                    slave_code));
      end
    end

  // Bit order: bit n is sampled by the edge that began bit n - m
  function automatic integer bit_order(input integer lane, input bit falling);
    bit_order = $rtoi($floor((strobe_delay(lane, falling) - channel_dqs_delay - dram.skew[lane]) / dram.ui));
  endfunction

  // Assert m <= 4 on every slicer at each gate opening, once checking is on
  integer check_lane;
  integer order;
  always @(posedge gate_open) begin
    if (check_bit_order)
      for (check_lane = 0; check_lane < 16; check_lane = check_lane + 1) begin
        order = bit_order(check_lane % 8, check_lane / 8);
        if (order > 4)
          model_params.fail($sformatf("byte_model: DQ%0d %s slicer has m = %0d, above 4",
                                      check_lane % 8, check_lane / 8 ? "falling" : "rising", order));
      end
  end

endmodule
