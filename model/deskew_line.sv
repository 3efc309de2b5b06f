// Deskew line
`timescale 1ps/1fs

module deskew_line_model (
  input  logic       in,
  input  logic [4:0] code,
  output logic       out
);

  real delay [0:31];

  integer i;
  initial begin
    for (i = 0; i < 32; i = i + 1)
      delay[i] = model_params.entry_ps("deskew_delay", i);
    out = 1'b0;
  end

  // Delay each edge by the code's table entry
  always @(in) begin
    if ($isunknown(code))
      model_params.fail("deskew_line: code unknown");
    else
      out <= #(delay[code]) in;
  end

endmodule
