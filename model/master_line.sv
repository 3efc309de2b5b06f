// Master delay line
`timescale 1ps/1fs

module master_line_model (
  input  logic       ref_clock,        // 800 MHz reference
  input  logic [5:0] code,             // DLL code, 0 the longest delay
  output logic       out,
  output real        delay             // present delay, negative while stalled
);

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
    out = 1'b0;
  end

  // Move the bias one DAC settling time after a code step
  always @(code) begin
    if ($isunknown(code))
      model_params.fail("master_line: code unknown");
    else
      settled_code <= #(settle) code;
  end

  always @(settled_code)
    delay = table_delay[settled_code];

  // Delay each reference edge, and hold the output low on a stalled code
  always @(ref_clock) begin
    if (delay > 0.0)
      out <= #(delay) ref_clock;
    else
      out <= 1'b0;
  end

  // One tap, an eighth of the line
  function automatic real tap_delay();
    tap_delay = delay / 8.0;
  endfunction

endmodule
