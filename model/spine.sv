// Strobe spine
`timescale 1ps/1fs

module spine_model (
  input  logic in,
  output logic out
);

  real delay;

  initial begin
    delay = model_params.time_ps("spine_delay");
    out = 1'b0;
  end

  // Delay each edge
  always @(in)
    out <= #(delay) in;

endmodule
