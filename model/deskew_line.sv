// Deskew line
`timescale 1ps/1fs

module deskew_line_model (
  input  logic       in,
  input  logic [4:0] code,
  output logic       out
);

  real delay [0:31];
  real duty_change [0:31];

  integer i;
  initial begin
    for (i = 0; i < 32; i = i + 1) begin
      delay[i] = model_params.entry_ps("deskew_delay", i);
      duty_change[i] = model_params.entry_ps("deskew_duty_change", i);
    end
    out = 1'b0;
  end

  // Delay a rising edge by the code's table entry, a falling edge also by its duty change
  always @(in) begin
    if ($isunknown(code))
      model_params.fail("deskew_line: code unknown");
    else
      out <= #(in ? delay[code] : delay[code] + duty_change[code]) in;
  end

endmodule
