// calmspike sequencer for d_cosim

`timescale 1ns / 1ps

// The port order of a verilated model is not kept, so d_cosim sees a scalar clock, one input vector and one output vector.
module tfs_sequencer_cosim (
    input  wire       clk,
    input  wire [4:0] inputs,
    output wire [4:0] outputs
);

  tfs_sequencer sequencer (
      .clk  (clk),
      .rst_n(inputs[4]),
      .start(inputs[3]),
      .stop (inputs[2]),
      .spike(inputs[1]),
      .ack  (inputs[0]),
      .en   (outputs[4]),
      .reset(outputs[3]),
      .sense(outputs[2]),
      .req  (outputs[1]),
      .busy (outputs[0])
  );

endmodule
