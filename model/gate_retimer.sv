// Gate retimer
`timescale 1ps/1fs

module gate_retimer_model (
  input  logic       clk_word,
  input  logic       gate_start,       // one word clock, sampled at the edge E that ends it
  input  logic [2:0] gate_ref_cycles,
  input  logic [2:0] gate_tap,
  input  logic [5:0] gate_length_cycles,
  input  real        tap,              // one master-line tap at the present code, negative while stalled
  output logic       en
);

  real period;
  real enable_delay;
  real open_delay;
  real open_time;
  real close_time;
  real last_close = -1.0;

  initial begin
    period = 2.0 * model_params.time_ps("ui");
    enable_delay = model_params.time_ps("gate_enable_delay");
    en = 1'b0;
  end

  // Open at E + cycles * T + taps, and close a count of periods later.
  // A stalled master line has no taps, so its enable never rises.
  always @(posedge clk_word) begin
    if ($isunknown(gate_start))
      model_params.fail("gate_retimer: gate_start unknown");
    else if (gate_start) begin
      if ($isunknown({gate_ref_cycles, gate_tap, gate_length_cycles}))
        model_params.fail("gate_retimer: gate placement unknown");
      else if (tap > 0.0) begin
        open_delay = gate_ref_cycles * period + gate_tap * tap + enable_delay;
        open_time = $realtime + open_delay;
        close_time = open_time + gate_length_cycles * period;
        if (open_time < last_close)
          model_params.fail("gate_retimer: gate_start before the previous gate closed");
        en <= #(open_delay) 1'b1;
        en <= #(open_delay + gate_length_cycles * period) 1'b0;
        last_close = close_time;
      end
    end
  end

endmodule
