// One DQ
`timescale 1ps/1fs

module dq_model (
  input  logic       victim,           // driver levels of this DQ and its neighbours
  input  logic       lower,
  input  logic       upper,
  input  logic       strobe,           // spine output
  input  real        slave_delay,      // the master line's delay on the slave bias, which biases the deskew line
  input  logic       gate_open,
  input  logic       cal,
  input  logic [5:0] vref_code,
  input  logic [4:0] deskew_code,
  input  logic [5:0] trim_rise,
  input  logic [5:0] trim_fall,
  input  logic [2:0] phase_rise,
  input  logic [2:0] phase_fall,
  input  logic [1:0] start_rise,
  input  logic [1:0] start_fall,
  output logic [3:0] data_rise,
  output logic [3:0] data_fall,
  output logic       clk200
);

  real vref;
  logic deskewed;
  logic clock_rise;
  logic clock_fall;
  logic decision_rise;
  logic decision_fall;
  logic decided_rise;
  logic decided_fall;
  logic clk200_fall;

  channel_model channel (.victim(victim), .lower(lower), .upper(upper));

  vref_ladder_model vref_ladder (.code(vref_code), .vref(vref));

  preamp_model preamp (.cal(cal), .vref(vref));

  deskew_line_model deskew_line (.in(strobe), .code(deskew_code), .slave_delay(slave_delay), .out(deskewed));

  clock_driver_model clock_driver (
    .in(deskewed), .phase_rise(phase_rise), .phase_fall(phase_fall),
    .outp(clock_rise), .outn(clock_fall)
  );

  slicer_model #(.EDGE("rise")) slicer_rise (
    .clk(clock_rise), .trim(trim_rise), .q(decision_rise), .decided(decided_rise)
  );

  slicer_model #(.EDGE("fall")) slicer_fall (
    .clk(clock_fall), .trim(trim_fall), .q(decision_fall), .decided(decided_fall)
  );

  demux4_model demux_rise (
    .d(decision_rise), .decided(decided_rise), .rst(!gate_open), .start(start_rise),
    .q(data_rise), .clk200(clk200)
  );

  demux4_model demux_fall (
    .d(decision_fall), .decided(decided_fall), .rst(!gate_open), .start(start_fall),
    .q(data_fall), .clk200(clk200_fall)
  );

endmodule
