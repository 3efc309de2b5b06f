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
  localparam integer START_EDGES = 8;

  real delay;
  real rise_trim [0:7];
  real fall_trim [0:7];
  real start_rise [0:START_EDGES-1];
  real start_fall [0:START_EDGES-1];
  real low_since;
  real extra;
  integer pulse;

  integer i;
  integer measured;
  initial begin
    delay = model_params.time_ps("driver_delay");
    for (i = 0; i < 8; i = i + 1) begin
      rise_trim[i] = model_params.entry_ps("phase_rise_delay", i);
      fall_trim[i] = model_params.entry_ps("phase_fall_delay", i);
    end

    // Read each edge's delay after static low, or the first pulse's alone from a file without the tables
    measured = model_params.length("start_edge_rise_delay");
    if (measured > START_EDGES || measured != model_params.length("start_edge_fall_delay"))
      $fatal(1, "clock_driver_model: start edge tables of %0d and %0d entries, at most %0d each and equal",
             measured, model_params.length("start_edge_fall_delay"), START_EDGES);
    for (i = 0; i < START_EDGES; i = i + 1) begin
      start_rise[i] = 0.0;
      start_fall[i] = 0.0;
    end
    if (measured == 0) begin
      start_rise[0] = model_params.time_ps("first_pulse_rise_delay");
      start_fall[0] = model_params.time_ps("first_pulse_fall_delay");
    end
    for (i = 0; i < measured; i = i + 1) begin
      start_rise[i] = model_params.entry_ps("start_edge_rise_delay", i);
      start_fall[i] = model_params.entry_ps("start_edge_fall_delay", i);
    end
    for (i = 0; i < START_EDGES; i = i + 1)
      if (start_fall[i] - start_rise[i] <= -model_params.time_ps("ui") / 2.0)
        $fatal(1, "clock_driver_model: pulse %0d after static low narrows away", i);
    low_since = -1.0e12;
    pulse = START_EDGES;
    outp = 1'b0;
    outn = 1'b0;
  end

  // Delay each output by its own trim
  // The first pulses after static low carry the strobe path's own delays of a read from rest, through the
  // channel, on both edges and both outputs, because the path ahead of the driver delays the input edge itself.
  always @(in) begin
    if ($isunknown(phase_rise) || $isunknown(phase_fall))
      model_params.fail("clock_driver: phase trim unknown");
    else begin
      if (in)
        pulse = $realtime - low_since > STATIC_LOW ? 0 : (pulse < START_EDGES ? pulse + 1 : START_EDGES);
      else
        low_since = $realtime;
      extra = pulse < START_EDGES ? (in ? start_rise[pulse] : start_fall[pulse]) : 0.0;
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
