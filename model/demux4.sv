// Demultiplexer 1:4
`timescale 1ps/1fs

module demux4_model (
  input  logic       d,                // slicer decision
  input  logic       decided,          // toggles with each decision
  input  logic       rst,              // held while the gate is closed
  input  logic [1:0] start,            // samples skipped after reset
  output logic [3:0] q,                // earliest sample in q[0], held until the next opening
  output logic       clk200            // rises two samples after each word is loaded
);

  logic [3:0] shift;
  integer skip;
  integer filled;
  integer since_load;
  bit loaded_once;

  // Start in reset
  initial begin
    q = 4'b0000;
    clk200 = 1'b0;
    shift = 4'b0000;
    skip = 0;
    filled = 0;
    since_load = 0;
    loaded_once = 0;
  end

  // Clear the framing while the gate is closed
  always @(rst or start) begin
    if ($isunknown(rst) || (rst && $isunknown(start)))
      model_params.fail("demux4: rst or start unknown");
    else if (rst) begin
      skip = start;
      filled = 0;
      since_load = 0;
      loaded_once = 0;
      clk200 = 1'b0;
    end
  end

  // Take each decision
  always @(decided) begin
    if (!rst) begin
      if (skip > 0)
        skip = skip - 1;
      else begin
        shift[filled] = d;
        filled = filled + 1;
        if (loaded_once) begin
          since_load = since_load + 1;
          if (since_load == 2)
            clk200 = 1'b1;
        end
        if (filled == 4) begin
          q = shift;
          filled = 0;
          since_load = 0;
          loaded_once = 1;
          clk200 = 1'b0;
        end
      end
    end
  end

endmodule
