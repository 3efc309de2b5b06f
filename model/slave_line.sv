// Slave delay line
`timescale 1ps/1fs

module slave_line_model (
  input  logic       in,
  input  logic [2:0] tap,              // tap c passes the output of stage c+1
  input  real        slave_delay,      // the master line's delay on the slave bias, negative when stalled
  output logic       out
);

  real ratio;
  real mux_delay;
  real tap_offset [0:7];
  real duty_change [0:7];

  integer i;
  initial begin
    ratio = model_params.value("slave_ratio");
    mux_delay = model_params.time_ps("slave_mux_delay");
    for (i = 0; i < 8; i = i + 1) begin
      tap_offset[i] = model_params.entry_ps("slave_tap_offset", i);
      duty_change[i] = model_params.entry_ps("slave_duty_change", i);
    end
    out = 1'b0;
  end

  // Tap delay, (c + 1) master stages scaled by the slave's ratio, and the tap's own offset
  // Odd and even taps leave the selector by different paths, so each tap departs from the line.
  function automatic real tap_delay(input logic [2:0] code);
    tap_delay = mux_delay + (real'(code) + 1.0) * ratio * slave_delay / 8.0 + tap_offset[code];
  endfunction

  // Falling edge's delay, the tap delay plus the tap's duty change
  function automatic real fall_delay(input logic [2:0] code);
    fall_delay = tap_delay(code) + duty_change[code];
  endfunction

  // Delay each edge, and pass nothing while the line is stalled
  always @(in) begin
    if ($isunknown(tap))
      model_params.fail("slave_line: tap unknown");
    else if (slave_delay > 0.0)
      out <= #(in ? tap_delay(tap) : fall_delay(tap)) in;
  end

endmodule
