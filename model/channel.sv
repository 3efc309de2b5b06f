// Channel of one DQ
`timescale 1ps/1fs

module channel_model (
  input logic victim,                  // driver level of this DQ
  input logic lower,                   // driver level of the lower neighbour
  input logic upper                    // driver level of the upper neighbour
);

  localparam integer TABLE = 4096;
  localparam integer HISTORY = 64;

  // Step responses of the pad to each driver, raw and through the receiver's pole
  real step;
  integer length;
  real victim_step [0:TABLE-1];
  real lower_step [0:TABLE-1];
  real upper_step [0:TABLE-1];
  real victim_filtered [0:TABLE-1];
  real lower_filtered [0:TABLE-1];
  real upper_filtered [0:TABLE-1];
  integer filtered_length;

  // Level changes of the three drivers, newest last
  real change_time [0:2][0:HISTORY-1];
  integer change_sign [0:2][0:HISTORY-1];
  integer change_count [0:2];
  logic settled_level [0:2];

  // Build a step response from a one-UI pulse response, s(t) = p(t) + s(t - UI)
  function automatic void build_step(input string name, input integer which);
    integer i;
    real ui;
    real back;
    real earlier;
    real pulse;
    integer j;
    ui = model_params.time_ps("ui");
    for (i = 0; i < length; i = i + 1) begin
      pulse = model_params.entry(name, i);
      back = (i * step - ui) / step;
      if (back < 0.0)
        earlier = 0.0;
      else begin
        j = $rtoi(back);
        earlier = table_value(which, 0, j) + (back - j) * (table_value(which, 0, j + 1) - table_value(which, 0, j));
      end
      set_table(which, 0, i, pulse + earlier);
    end
  endfunction

  // Read and write one table
  function automatic real table_value(input integer which, input integer filtered, input integer i);
    integer last;
    last = filtered ? filtered_length - 1 : length - 1;
    if (i > last)
      i = last;
    case ({filtered[0], 2'(which)})
      3'b000: table_value = victim_step[i];
      3'b001: table_value = lower_step[i];
      3'b010: table_value = upper_step[i];
      3'b100: table_value = victim_filtered[i];
      3'b101: table_value = lower_filtered[i];
      default: table_value = upper_filtered[i];
    endcase
  endfunction

  function automatic void set_table(input integer which, input integer filtered, input integer i, input real value);
    case ({filtered[0], 2'(which)})
      3'b000: victim_step[i] = value;
      3'b001: lower_step[i] = value;
      3'b010: upper_step[i] = value;
      3'b100: victim_filtered[i] = value;
      3'b101: lower_filtered[i] = value;
      default: upper_filtered[i] = value;
    endcase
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
      settled_level[which] = 1'b0;
    end
    filtered_length = 0;
  end

  // Filter the step responses by the receiver's pole, once, because the preamp is linear
  function automatic void set_receiver_pole(input real pole_hz);
    real tau;
    real decay;
    real input_now;
    real input_before;
    real output_value;
    integer i;
    integer which;
    tau = 1.0e12 / (2.0 * 3.14159265358979 * pole_hz);
    decay = $exp(-step / tau);
    filtered_length = length + $rtoi(12.0 * tau / step);
    if (filtered_length > TABLE)
      filtered_length = TABLE;
    for (which = 0; which < 3; which = which + 1) begin
      output_value = 0.0;
      input_before = 0.0;
      for (i = 0; i < filtered_length; i = i + 1) begin
        input_now = table_value(which, 0, i);
        output_value = decay * output_value + (1.0 - decay) * 0.5 * (input_now + input_before);
        input_before = input_now;
        set_table(which, 1, i, output_value);
      end
    end
  endfunction

  // Record the drivers' level changes
  always @(victim) record(0, victim);
  always @(lower) record(1, lower);
  always @(upper) record(2, upper);

  function automatic void record(input integer which, input logic level);
    integer i;
    if ($isunknown(level)) begin
      model_params.fail("channel: driver level unknown");
      return;
    end
    if (change_count[which] == HISTORY) begin
      settled_level[which] = change_sign[which][0] > 0;
      for (i = 1; i < HISTORY; i = i + 1) begin
        change_time[which][i - 1] = change_time[which][i];
        change_sign[which][i - 1] = change_sign[which][i];
      end
      change_count[which] = HISTORY - 1;
    end
    change_time[which][change_count[which]] = $realtime;
    change_sign[which][change_count[which]] = level ? 1 : -1;
    change_count[which] = change_count[which] + 1;
  endfunction

  // Interpolate a table at a time after a change
  function automatic real response(input integer which, input integer filtered, input real age);
    real position;
    integer i;
    if (age <= 0.0)
      response = 0.0;
    else begin
      position = age / step;
      i = $rtoi(position);
      response = table_value(which, filtered, i) + (position - i) * (table_value(which, filtered, i + 1) - table_value(which, filtered, i));
    end
  endfunction

  // Superpose the three drivers' steps at time t
  // A change older than the table has settled, and so has every change before it.
  function automatic real superpose(input real t, input integer filtered);
    integer which;
    integer i;
    real total;
    real final_value;
    real age;
    real table_span;
    bit settled;
    total = 0.0;
    table_span = (filtered ? filtered_length - 1 : length - 1) * step;
    for (which = 0; which < 3; which = which + 1) begin
      final_value = table_value(which, filtered, filtered ? filtered_length - 1 : length - 1);
      settled = 0;
      for (i = change_count[which] - 1; i >= 0 && !settled; i = i - 1) begin
        age = t - change_time[which][i];
        if (age >= table_span) begin
          if (change_sign[which][i] > 0)
            total = total + final_value;
          settled = 1;
        end else if (age > 0.0)
          total = total + change_sign[which][i] * response(which, filtered, age);
      end
      if (!settled && settled_level[which])
        total = total + final_value;
    end
    superpose = total;
  endfunction

  // Pad voltage
  function automatic real pad_voltage(input real t);
    pad_voltage = superpose(t, 0);
  endfunction

  // Pad voltage through the receiver's pole, at unit gain
  function automatic real filtered_voltage(input real t);
    if (filtered_length == 0)
      $fatal(1, "channel_model: the receiver's pole was never set");
    filtered_voltage = superpose(t, 1);
  endfunction

endmodule
