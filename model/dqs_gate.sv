// Strobe gate
`timescale 1ps/1fs

module dqs_gate_model (
  input  logic in,
  input  logic en,
  output logic out,
  output logic open                    // the gate's held enable, which also resets each demux4 while low
);

  real delay;

  initial begin
    delay = model_params.time_ps("gate_delay");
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

  // Pass the strobe through the open gate
  always @(in or open)
    out <= #(delay) in & open;

endmodule
