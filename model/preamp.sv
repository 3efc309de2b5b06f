// Preamp
`timescale 1ps/1fs

module preamp_model (
  input logic cal,                     // ties both inputs to Vref
  input real  vref
);

  real gain;
  real pole_hz;
  real offset;
  real delay;

  // Read the gain, pole and offset, and pass the pole to the channel's tables
  initial begin
    gain = model_params.value("preamp_gain");
    pole_hz = model_params.value("preamp_pole_hz");
    offset = model_params.value("preamp_offset");
    delay = model_params.time_ps("preamp_delay");
    if (gain <= 0.0 || pole_hz <= 0.0)
      $fatal(1, "preamp_model: gain and pole must be positive");
    if (delay < 0.0)
      $fatal(1, "preamp_model: delay must not be negative");

    // Wait for the channel's own tables
    #0.5;
    channel.set_receiver_pole(pole_hz);
  end

  // Check the calibration input
  always @(cal)
    if ($isunknown(cal))
      model_params.fail("preamp: cal unknown");

  // Differential output at time t: gain times the pole-filtered input one delay earlier, offset input-referred.
  // Vref is taken as settled, and the ladder settles to 1 LSB within 39 ns of a full-scale code step.
  function real output_voltage(input real t);
    if (cal)
      output_voltage = gain * offset;
    else
      output_voltage = gain * (channel.filtered_voltage(t - delay) - vref + offset);
  endfunction

endmodule
