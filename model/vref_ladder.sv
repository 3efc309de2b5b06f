// Vref ladder
`timescale 1ps/1fs

module vref_ladder_model (
  input  logic [5:0] code,
  output real        vref
);

  real volts [0:63];

  // Read the ladder's table
  integer i;
  initial begin
    for (i = 0; i < 64; i = i + 1)
      volts[i] = model_params.entry("vref_volts", i);
    vref = volts[0];
    #0;
    if (!$isunknown(code))
      vref = volts[code];
  end

  // Convert the code
  always @(code) begin
    if ($isunknown(code))
      model_params.fail("vref_ladder: code unknown");
    else
      vref = volts[code];
  end

endmodule
