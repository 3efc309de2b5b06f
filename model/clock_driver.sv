// Clock driver with phase trim
`timescale 1ps/1fs

module clock_driver_model (
  input  logic       in,
  input  logic [2:0] phase_rise,       // trim of outp, on the input's rising edge
  input  logic [2:0] phase_fall,       // trim of outn, on the input's falling edge
  output logic       outp,             // rising slicer's clock
  output logic       outn              // falling slicer's clock, rising once a period
);

  real delay;
  real rise_trim [0:7];
  real fall_trim [0:7];

  integer i;
  initial begin
    delay = model_params.time_ps("driver_delay");
    for (i = 0; i < 8; i = i + 1) begin
      rise_trim[i] = model_params.entry_ps("phase_rise_delay", i);
      fall_trim[i] = model_params.entry_ps("phase_fall_delay", i);
    end
    outp = 1'b0;
    outn = 1'b0;
  end

  // Delay each output by its own trim
  always @(in) begin
    if ($isunknown(phase_rise) || $isunknown(phase_fall))
      model_params.fail("clock_driver: phase trim unknown");
    else begin
      outp <= #(delay + rise_trim[phase_rise]) in;
      outn <= #(delay + fall_trim[phase_fall]) ~in;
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
