// Phase detector
`timescale 1ps/1fs

module phase_detector_model (
  input  logic ref_clock,
  input  logic feedback,               // master line output
  output logic early,                  // the line's edge came before the reference's
  output logic decided                 // toggles once for every resolved decision
);

  real aperture;
  real resolve;
  real period;
  real last_rise = 0.0;
  real sample_time;
  real phase;
  logic decision;

  initial begin
    aperture = model_params.time_ps("pd_aperture");
    resolve = model_params.time_ps("pd_resolve_delay");
    period = 2.0 * model_params.time_ps("ui");
    early = 1'b0;
    decided = 1'b0;
  end

  // Record the reference's phase
  always @(posedge ref_clock)
    last_rise = $realtime;

  // Sample the reference one aperture offset from the line's rising edge.
  // The offset may be negative, so the reference's level is taken from its known phase.
  always @(posedge feedback) begin
    sample_time = $realtime + aperture;
    phase = sample_time - last_rise;
    phase = phase - period * $floor(phase / period);
    decision = phase >= period / 2.0;
    early <= #(resolve) decision;
    decided <= #(resolve) ~decided;
  end

endmodule
