// Clock driver with phase trim
`timescale 1ps/1fs

module clock_driver_model (
  input  logic       in,
  input  logic [2:0] phase_rise,       // trim of outp, on the input's rising edge
  input  logic [2:0] phase_fall,       // trim of outn, on the input's falling edge
  output logic       outp,             // rising slicer's clock
  output logic       outn              // falling slicer's clock, rising once a period
);

  // Take an input low for longer than one strobe period as static low
  localparam real STATIC_LOW = 1250.0;

  real delay;
  real rise_trim [0:7];
  real fall_trim [0:7];
  real first_rise;
  real first_fall;
  real low_since;
  real extra;
  bit first_pulse;

  integer i;
  initial begin
    delay = model_params.time_ps("driver_delay");
    for (i = 0; i < 8; i = i + 1) begin
      rise_trim[i] = model_params.entry_ps("phase_rise_delay", i);
      fall_trim[i] = model_params.entry_ps("phase_fall_delay", i);
    end
    first_rise = model_params.time_ps("first_pulse_rise_delay");
    first_fall = model_params.time_ps("first_pulse_fall_delay");
    if (first_fall - first_rise <= -model_params.time_ps("ui") / 2.0)
      $fatal(1, "clock_driver_model: the first pulse after static low narrows away");
    low_since = -1.0e12;
    first_pulse = 1'b0;
    outp = 1'b0;
    outn = 1'b0;
  end

  // Delay each output by its own trim
  // The first pulse after static low carries the strobe path's own first-pulse delays, on both edges and both
  // outputs, because the path ahead of the driver delays the input edge itself.
  always @(in) begin
    if ($isunknown(phase_rise) || $isunknown(phase_fall))
      model_params.fail("clock_driver: phase trim unknown");
    else begin
      if (in)
        first_pulse = $realtime - low_since > STATIC_LOW;
      else
        low_since = $realtime;
      extra = first_pulse ? (in ? first_rise : first_fall) : 0.0;
      outp <= #(delay + rise_trim[phase_rise] + extra) in;
      outn <= #(delay + fall_trim[phase_fall] + extra) ~in;
    end
  end

  // Delay from the input's edge to the output's rising edge
  function automatic real rise_delay();
    rise_delay = delay + rise_trim[phase_rise];
  endfunction

  function automatic real fall_delay();
    fall_delay = delay + fall_trim[phase_fall];
  endfunction

endmodule
