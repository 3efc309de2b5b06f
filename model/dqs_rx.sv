// Strobe receiver
`timescale 1ps/1fs

module dqs_rx_model (
  input  real  pad,                    // differential DQS at the pads, +1 high, -1 low, 0 released
  input  real  offset,                 // the receiver's own input offset as a share of the swing, either sign
  input  real  idle_offset,            // offset that the idle leg adds as a share of the swing, negative
  input  logic idle,                   // switches the idle leg in, so that an undriven strobe reads low
  input  real  temperature,            // operating temperature, C
  output logic out
);

  real delay;
  real duty_error;
  real drift_per_kelvin;
  real trained_temperature;
  real applied_offset;
  logic level;

  // Read the delay, duty error and the untracked drift
  initial begin
    delay = model_params.time_ps("receiver_delay");
    duty_error = model_params.time_ps("receiver_duty_error");
    drift_per_kelvin = model_params.time_ps("drift_per_kelvin");
    trained_temperature = model_params.value("temperature");
    out = 1'b0;
  end

  // Drift of the untracked path, receiver, gate, spine and driver, lumped here
  function automatic real drift();
    drift = drift_per_kelvin * (temperature - trained_temperature);
  endfunction

  // Check the offsets, which must let a driven strobe toggle and hold an undriven one low while idle
  always @(offset or idle_offset) begin
    if (offset <= -1.0 || offset >= 1.0)
      model_params.fail($sformatf("dqs_rx: own offset %0.3f of the swing, outside -1 to 1", offset));
    if (offset + idle_offset >= 0.0 || offset + idle_offset <= -1.0)
      model_params.fail($sformatf("dqs_rx: offset %0.3f of the swing with the idle leg in, outside -1 to 0",
                                  offset + idle_offset));
  end

  // Compare the pads against the offset, the idle leg's included while idle is high, and delay each edge.
  // An undriven strobe sits at 0 V on both legs, so the output idles at the applied offset's sign.
  always @(pad or offset or idle_offset or idle) begin
    if ($isunknown(idle))
      model_params.fail("dqs_rx: idle unknown");
    applied_offset = idle === 1'b1 ? offset + idle_offset : offset;
    level = (pad + applied_offset) > 0.0;
    if (level)
      out <= #(delay + drift()) 1'b1;
    else
      out <= #(delay + drift() + duty_error) 1'b0;
  end

endmodule
