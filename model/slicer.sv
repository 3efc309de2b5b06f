// Slicer
`timescale 1ps/1fs

module slicer_model #(
  parameter string EDGE = "rise"       // "rise" or "fall", names its offset
) (
  input  logic       clk,
  input  logic [5:0] trim,             // code 32 is zero trim
  output logic       q,
  output logic       decided           // toggles once the decision has settled
);

  real aperture;
  real resolve;
  real trim_step;
  real offset;
  real sampled;
  real threshold;
  logic decision;

  // Read the offset, aperture and trim
  // The rising slicer's aperture keeps its first name, slicer_aperture, which the lane reads.
  initial begin
    aperture = model_params.time_ps(EDGE == "rise" ? "slicer_aperture" : "slicer_aperture_fall");
    resolve = model_params.time_ps("slicer_resolve_delay");
    trim_step = model_params.value("slicer_trim_step");
    offset = model_params.value({"slicer_offset_", EDGE});
    if (aperture < 0.0 || resolve <= aperture)
      $fatal(1, "slicer_model: needs 0 <= aperture < resolve delay");
    q = 1'b0;
    decided = 1'b0;
  end

  // Threshold at a trim code
  function automatic real threshold_at(input logic [5:0] code);
    threshold_at = offset + (real'(code) - 32.0) * trim_step;
  endfunction

  // Decide on the input one aperture after the clock's rising edge
  always @(posedge clk) begin
    if ($isunknown(trim))
      model_params.fail("slicer: trim unknown at a clock edge");
    #(aperture);
    sampled = preamp.output_voltage($realtime);
    threshold = threshold_at(trim);
    decision = sampled > threshold;
    #(resolve - aperture);
    q = decision;

    // Toggle the flag a femtosecond later, so that every reader of it sees the new decision
    #0.001;
    decided = ~decided;
  end

endmodule
