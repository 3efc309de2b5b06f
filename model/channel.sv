// Channel of one DQ
`timescale 1ps/1fs

module channel_model (
  input logic victim,                  // driver level of this DQ
  input logic lower,                   // driver level of the lower neighbour
  input logic upper                    // driver level of the upper neighbour
);

  localparam integer TABLE = 8192;
  localparam integer HISTORY = 512;

  // Step responses of the pad to each driver, raw (0 to 2) and through the receiver's pole (3 to 5),
  // victim, lower and upper in that order, in one array for speed
  real step;
  integer length;
  integer filtered_length = 0;
  real steps [0:6*TABLE-1];

  // Level changes of the three drivers, in a ring, newest at head - 1
  real change_time [0:3*HISTORY-1];
  integer change_sign [0:3*HISTORY-1];
  integer change_count [0:2];
  integer change_head [0:2];
  logic settled_level [0:2];

  // Build a step response from a one-UI pulse response, s(t) = p(t) + s(t - UI)
  function automatic void build_step(input string name, input integer which);
    integer i;
    integer j;
    real ui;
    real back;
    real earlier;
    ui = model_params.time_ps("ui");
    for (i = 0; i < length; i = i + 1) begin
      back = (i * step - ui) / step;
      if (back < 0.0)
        earlier = 0.0;
      else begin
        j = $rtoi(back);
        earlier = steps[which * TABLE + j] + (back - j) * (steps[which * TABLE + j + 1] - steps[which * TABLE + j]);
      end
      steps[which * TABLE + i] = model_params.entry(name, i) + earlier;
    end
  endfunction

  // Read the pulse responses
  integer which;
  initial begin
    step = model_params.time_ps("channel_step");
    length = model_params.length("channel_victim");
    if (length < 8 || length != model_params.length("channel_lower") || length != model_params.length("channel_upper"))
      $fatal(1, "channel_model: the three pulse responses need equal lengths of at least 8");
    if (length > TABLE / 2)
      $fatal(1, "channel_model: pulse responses longer than %0d entries", TABLE / 2);
    build_step("channel_victim", 0);
    build_step("channel_lower", 1);
    build_step("channel_upper", 2);
    for (which = 0; which < 3; which = which + 1) begin
      change_count[which] = 0;
      change_head[which] = 0;
      settled_level[which] = 1'b0;
    end
  end

  // Filter the step responses by the receiver's pole, once, because the preamp is linear
  function automatic void set_receiver_pole(input real pole_hz);
    real tau;
    real decay;
    real input_now;
    real input_before;
    real output_value;
    real slope_tau;
    integer i;
    integer which;
    tau = 1.0e12 / (2.0 * 3.14159265358979 * pole_hz);
    decay = $exp(-step / tau);
    filtered_length = length + $rtoi(12.0 * tau / step);
    if (filtered_length > TABLE)
      filtered_length = TABLE;
    // Step the pole exactly over each interval, the input linear between samples
    for (which = 0; which < 3; which = which + 1) begin
      output_value = 0.0;
      input_before = 0.0;
      for (i = 0; i < filtered_length; i = i + 1) begin
        input_now = steps[which * TABLE + (i < length ? i : length - 1)];
        slope_tau = (input_now - input_before) * tau / step;
        output_value = input_now - slope_tau + (output_value - input_before + slope_tau) * decay;
        input_before = input_now;
        steps[(3 + which) * TABLE + i] = output_value;
      end
    end
  endfunction

  // Record the drivers' level changes
  always @(victim) record(0, victim);
  always @(lower) record(1, lower);
  always @(upper) record(2, upper);

  function automatic void record(input integer which, input logic level);
    integer slot;
    if ($isunknown(level)) begin
      model_params.fail("channel: driver level unknown");
      return;
    end
    slot = which * HISTORY + change_head[which];
    if (change_count[which] == HISTORY)
      settled_level[which] = change_sign[slot] > 0;
    else
      change_count[which] = change_count[which] + 1;
    change_time[slot] = $realtime;
    change_sign[slot] = level ? 1 : -1;
    change_head[which] = (change_head[which] + 1) % HISTORY;
  endfunction

  // Superpose the three drivers' steps at time t, from set 0 (raw) or 1 (filtered)
  // A change older than the table has settled, and so has every change before it.
  // The function is static, because Icarus calls static functions much faster.
  integer s_which;
  integer s_n;
  integer s_slot;
  integer s_base;
  integer s_last;
  integer s_index;
  real s_total;
  real s_final;
  real s_age;
  real s_span;
  real s_position;
  bit s_settled;

  integer s_low;
  integer s_high;
  integer s_middle;

  function real superpose(input real t, input integer filtered);
    s_total = 0.0;
    s_last = (filtered ? filtered_length : length) - 1;
    s_span = s_last * step;
    for (s_which = 0; s_which < 3; s_which = s_which + 1) begin
      s_base = (3 * filtered + s_which) * TABLE;
      s_final = steps[s_base + s_last];
      s_settled = 0;

      // Find the newest change before t, because the bench also asks about past times
      s_low = 0;
      s_high = change_count[s_which];
      s_slot = change_head[s_which] == 0 ? HISTORY - 1 : change_head[s_which] - 1;
      if (s_high == 0 || change_time[s_which * HISTORY + s_slot] < t)
        s_high = 0;
      while (s_low < s_high) begin
        s_middle = (s_low + s_high) / 2;
        s_slot = change_head[s_which] - 1 - s_middle;
        if (s_slot < 0)
          s_slot = s_slot + HISTORY;
        if (change_time[s_which * HISTORY + s_slot] < t)
          s_high = s_middle;
        else
          s_low = s_middle + 1;
      end

      for (s_n = s_low; s_n < change_count[s_which] && !s_settled; s_n = s_n + 1) begin
        s_slot = change_head[s_which] - 1 - s_n;
        if (s_slot < 0)
          s_slot = s_slot + HISTORY;
        s_age = t - change_time[s_which * HISTORY + s_slot];
        if (s_age >= s_span) begin
          if (change_sign[s_which * HISTORY + s_slot] > 0)
            s_total = s_total + s_final;
          s_settled = 1;
        end else begin
          s_position = s_age / step;
          s_index = $rtoi(s_position);
          s_total = s_total + change_sign[s_which * HISTORY + s_slot]
                  * (steps[s_base + s_index] + (s_position - s_index) * (steps[s_base + s_index + 1] - steps[s_base + s_index]));
        end
      end
      if (!s_settled) begin
        if (change_count[s_which] == HISTORY)
          model_params.fail("channel: asked about a time older than the recorded changes");
        if (settled_level[s_which])
          s_total = s_total + s_final;
      end
    end
    superpose = s_total;
  endfunction

  // Pad voltage
  function real pad_voltage(input real t);
    pad_voltage = superpose(t, 0);
  endfunction

  // Pad voltage through the receiver's pole, at unit gain
  function real filtered_voltage(input real t);
    if (filtered_length == 0)
      $fatal(1, "channel_model: the receiver's pole was never set");
    filtered_voltage = superpose(t, 1);
  endfunction

endmodule
