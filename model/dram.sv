// DRAM read driver
`timescale 1ps/1fs

module dram_model (
  input  logic       read,             // a rising edge requests one BL16 burst
  input  logic [2:0] pattern,          // 0 zeros, 1 ones, 2 clock 1010, 3 pairs 1100, 4 PRBS7,
                                       // 5 clock on even DQ with odd DQ low, 6 clock on odd DQ with even DQ low,
                                       // 7 training PRBS7 from each DQ's seed
  input  logic [7:0] stuck_low,        // DQ held at 0 V whatever the pattern
  input  real        read_latency,     // request to the start of the static low, ps
  input  real        return_delay,     // strobe return delay, ps
  output logic [7:0] dq,               // driver level of each DQ, 1 drives VDDQ
  output real        dqs               // driver's differential DQS, +1 high, -1 low, 0 released
);

  localparam integer BURST = 16;

  real ui;
  real skew [0:7];
  logic [6:0] prbs [0:7];
  logic [6:0] training [0:7];
  logic [2:0] last_pattern = 3'd0;
  integer bursts = 0;
  real last_release = -1.0e9;

  // Settings that the bench may change
  bit strobe_absent = 0;               // the DRAM never drives DQS

  // Launch time of each burst's bit 0, for the bench's eye measurement
  localparam integer RECORD = 4096;
  real data_start [0:RECORD-1];

  // Bits of each burst in the read FIFO's order, 16 a DQ, bit 0 of each field first in time
  logic [127:0] sent_word [0:RECORD-1];

  // Start idle and released
  integer lane;
  initial begin
    ui = model_params.time_ps("ui");
    for (lane = 0; lane < 8; lane = lane + 1) begin
      skew[lane] = 0.0;
      prbs[lane] = 7'h7f ^ (7'(lane) * 7'd19);
    end
    dq = 8'h00;
    dqs = 0.0;
  end

  // Seed of one lane's training PRBS7, the same in the logic
  function automatic logic [6:0] training_seed(input integer lane);
    training_seed = 7'h7f ^ (7'(lane) * 7'd19);
  endfunction

  // Step one lane's PRBS7, x^7 + x^6 + 1
  function automatic logic next_bit(input integer lane, input integer bit_index);
    logic feedback;
    case (pattern)
      3'd0: next_bit = 1'b0;
      3'd1: next_bit = 1'b1;
      3'd2: next_bit = (bit_index % 2) == 0;
      3'd3: next_bit = (bit_index % 4) < 2;
      3'd4: begin
        feedback = prbs[lane][6] ^ prbs[lane][5];
        prbs[lane] = {prbs[lane][5:0], feedback};
        next_bit = feedback;
      end
      3'd5: next_bit = (lane % 2) == 0 && (bit_index % 2) == 0;
      3'd6: next_bit = (lane % 2) == 1 && (bit_index % 2) == 0;
      3'd7: begin
        feedback = training[lane][6] ^ training[lane][5];
        training[lane] = {training[lane][5:0], feedback};
        next_bit = feedback;
      end
      default: begin
        model_params.fail($sformatf("dram: read pattern %b is not defined", pattern));
        next_bit = 1'b0;
      end
    endcase
    if (stuck_low[lane])
      next_bit = 1'b0;
  endfunction

  // Plan a burst: 2T static low, 2T preamble, BL16, 1.5T postamble low, release
  real start;
  real now;
  integer edge_index;
  integer bit_index;
  integer this_burst;
  logic value;

  always @(posedge read) begin
    now = $realtime;
    start = now + read_latency + return_delay;
    bursts = bursts + 1;
    this_burst = bursts;

    // Restart the training sequence on the first training burst after another pattern
    if (pattern == 3'd7 && last_pattern != 3'd7)
      for (lane = 0; lane < 8; lane = lane + 1)
        training[lane] = training_seed(lane);
    last_pattern = pattern;

    // Check that the burst does not overlap the one before
    if (bursts > 1 && start < last_release - 3.0 * ui)
      model_params.fail("dram: read request overlaps the previous burst");

    // Drive the static low and the strobe edges
    if (!strobe_absent) begin
      dqs <= #(start - now) -1.0;
      for (edge_index = 0; edge_index < 4 + BURST; edge_index = edge_index + 1)
        dqs <= #(start - now + 4.0 * ui + edge_index * ui) ((edge_index % 2) == 0 ? 1.0 : -1.0);
    end
    data_start[(this_burst - 1) % RECORD] = start + 8.0 * ui;

    // Drive the data, edge-aligned with the strobe
    for (lane = 0; lane < 8; lane = lane + 1)
      for (bit_index = 0; bit_index < BURST; bit_index = bit_index + 1) begin
        value = next_bit(lane, bit_index);
        sent_word[(this_burst - 1) % RECORD][16 * lane + bit_index] = value;
        schedule_bit(lane, start - now + 8.0 * ui + bit_index * ui + skew[lane], value);
      end
    for (lane = 0; lane < 8; lane = lane + 1)
      schedule_bit(lane, start - now + 8.0 * ui + BURST * ui + skew[lane], 1'b0);

    last_release = start + 4.0 * ui + (4 + BURST) * ui + 3.0 * ui;
    release_after(last_release - now, this_burst);
  end

  // Schedule one DQ level change
  task automatic schedule_bit(input integer lane, input real delay, input logic value);
    if (delay < 0.0)
      model_params.fail("dram: a DQ skew reaches before the request");
    else
      dq[lane] <= #(delay) value;
  endtask

  // Release DQS unless the next burst has begun its static low
  task automatic release_after(input real delay, input integer burst_number);
    fork
      begin
        #(delay);
        if (bursts == burst_number || start > $realtime)
          dqs = 0.0;
      end
    join_none
  endtask

endmodule
