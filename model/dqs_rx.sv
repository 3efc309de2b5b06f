// Strobe receiver
`timescale 1ps/1fs

module dqs_rx_model (
  input  real  pad,                    // differential DQS at the pads, +1 high, -1 low, 0 released
  input  real  offset,                 // input offset as a share of the swing, either sign
  input  real  temperature,            // operating temperature, C
  output logic out
);

  real delay;
  real duty_error;
  real drift_per_kelvin;
  real trained_temperature;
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

  // Compare the pads against the offset, and delay each edge.
  // An undriven strobe sits at 0 V on both legs, so the output idles at the offset's sign.
  always @(pad or offset) begin
    level = (pad + offset) > 0.0;
    if (level)
      out <= #(delay + drift()) 1'b1;
    else
      out <= #(delay + drift() + duty_error) 1'b0;
  end

endmodule
