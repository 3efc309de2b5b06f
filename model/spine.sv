// Strobe spine
`timescale 1ps/1fs

module spine_model (
  input  logic in,
  output logic out
);

  real delay;
  real duty_change;

  initial begin
    delay = model_params.time_ps("spine_delay");
    duty_change = model_params.time_ps("spine_duty_change");
    out = 1'b0;
  end

  // Delay a rising edge, and a falling edge also by the duty change
  always @(in)
    out <= #(in ? delay : delay + duty_change) in;

endmodule
