// Deskew line
`timescale 1ps/1fs

module deskew_line_model (
  input  logic       in,
  input  logic [4:0] code,
  input  real        slave_delay,      // the master line's delay on the slave bias, negative when stalled
  output logic       out
);

  real delay [0:31];
  real duty_change [0:31];
  real bias_delay;
  real scale;
  real scale_offset;

  integer i;
  initial begin
    for (i = 0; i < 32; i = i + 1) begin
      delay[i] = model_params.entry_ps("deskew_delay", i);
      duty_change[i] = model_params.entry_ps("deskew_duty_change", i);
    end
    bias_delay = model_params.time_ps("deskew_bias_delay");
    scale = model_params.value("deskew_scale");
    scale_offset = model_params.time_ps("deskew_scale_offset");
    out = 1'b0;
  end

  // Move a delay with the slave bias, by the law fitted beside the lock code
  function automatic real scaled(input real table_value);
    scaled = table_value + (scale * table_value + scale_offset) * (slave_delay / bias_delay - 1.0);
  endfunction

  // Present code's delay and duty change, on the present bias
  // The duty change is a difference of two delays, so the offset drops out of it.
  function automatic real rise_delay();
    rise_delay = scaled(delay[code]);
  endfunction

  function automatic real duty();
    duty = duty_change[code] * (1.0 + scale * (slave_delay / bias_delay - 1.0));
  endfunction

  // Delay a rising edge by the code's table entry, a falling edge also by its duty change
  // Pass nothing while the line is stalled, as the slave line does.
  always @(in) begin
    if ($isunknown(code))
      model_params.fail("deskew_line: code unknown");
    else if (slave_delay > 0.0)
      out <= #(in ? rise_delay() : rise_delay() + duty()) in;
  end

endmodule
