// calmspike sequencer reset test

`timescale 1ns / 1ps

module tfs_sequencer_reset_tb;

  localparam realtime PERIOD = 100.0;
  localparam realtime SKEW = 30.0;
  localparam int RESET_CLOCKS = 4;
  localparam int HELD_CLOCKS = 8;
  localparam int HOLD_CYCLES = 16;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b1;
  logic stop = 1'b0;
  logic spike = 1'b0;
  logic ack = 1'b0;
  logic en, reset, sense, req, busy;

  tfs_sequencer sequencer (
      .clk  (clk),
      .rst_n(rst_n),
      .start(start),
      .stop (stop),
      .spike(spike),
      .ack  (ack),
      .en   (en),
      .reset(reset),
      .sense(sense),
      .req  (req),
      .busy (busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  // one count for each output found X or Z at each sample
  int unknown_outputs = 0;
  int phase_unknown = 0;

  task automatic sample();
    logic [4:0] outputs;
    outputs = {en, reset, sense, req, busy};
    for (int index = 0; index < 5; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) phase_unknown++;
    end
  endtask

  task automatic end_phase(input string phase);
    $display("%s: %0d unknown", phase, phase_unknown);
    unknown_outputs += phase_unknown;
    phase_unknown = 0;
  endtask

  // sample once a clock, away from the edges
  task automatic sample_clocks(input int count);
    repeat (count) begin
      @(posedge clk);
      #(SKEW);
      sample();
    end
  endtask

  initial begin
    // Assert the reset before the first clock edge, so that only the asynchronous reset can set the outputs.
    #(PERIOD / 5);
    rst_n = 1'b0;
    #(PERIOD / 10);
    sample();
    sample_clocks(RESET_CLOCKS);
    end_phase("in reset");

    rst_n = 1'b1;
    sample_clocks(HELD_CLOCKS);
    end_phase("after reset with start held");

    start = 1'b0;
    sample_clocks(2);
    start = 1'b1;
    sample_clocks(1);
    start = 1'b0;
    sample_clocks(HOLD_CYCLES + 4);
    spike = 1'b1;
    sample_clocks(5);
    ack = 1'b1;
    sample_clocks(5);
    spike = 1'b0;
    ack = 1'b0;
    sample_clocks(5);
    end_phase("first frame");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
