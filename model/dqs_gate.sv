// Strobe gate
`timescale 1ps/1fs

module dqs_gate_model (
  input  logic in,
  input  logic en,
  output logic out,
  output logic open                    // the gate's held enable, which also resets each demux4 while low
);

  real delay;
  real duty_change;

  initial begin
    delay = model_params.time_ps("gate_delay");
    duty_change = model_params.time_ps("gate_duty_change");
    open = 1'b0;
    out = 1'b0;
  end

  // Follow the enable only while the strobe is low
  always @(in or en) begin
    if ($isunknown(en))
      model_params.fail("dqs_gate: enable unknown");
    else if (!in)
      open = en;
  end

  // Pass the strobe through the open gate, a falling edge also delayed by the duty change
  always @(in or open)
    out <= #((in & open) ? delay : delay + duty_change) in & open;

endmodule
