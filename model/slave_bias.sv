// Slave bias
`timescale 1ps/1fs

module slave_bias_model (
  input  logic [5:0] code,             // slave code, 0 the longest delay
  output real        delay             // master line's delay on this bias, negative on a stalled code
);

  // The slave bias is a copy of the master's DAC, and the slave and deskew stages copies of the
  // master's, so the lines on it see the master line's delay table at the slave code.
  real table_delay [0:63];
  real settle;
  logic [5:0] settled_code;

  integer i;
  initial begin
    for (i = 0; i < 64; i = i + 1)
      table_delay[i] = model_params.entry_ps("master_delay", i);
    settle = model_params.time_ps("dac_settle_time");
    settled_code = 6'd63;
    delay = table_delay[63];
  end

  // Move the bias one DAC settling time after a code step
  always @(code) begin
    if ($isunknown(code))
      model_params.fail("slave_bias: code unknown");
    else
      settled_code <= #(settle) code;
  end

  always @(settled_code)
    delay = table_delay[settled_code];

endmodule
