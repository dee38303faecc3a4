// calmspike channel model

`timescale 1ns / 1ps

module tfs_channel_model #(
    parameter real CAPACITANCE = 200e-15,
    parameter real SWING = 0.5
) (
    input  logic en,
    input  logic reset,
    input  logic sense,
    output logic spike
);

  real photocurrent = 0.0;
  realtime released = -1.0;
  realtime parked = -1.0;
  realtime delay = 0.0;
  logic latched = 1'b0;

  // set the light for the next frames
  task automatic illuminate(input real amperes);
    photocurrent = amperes;
  endtask

  // time from reset falling to the threshold crossing, in ns
  function automatic realtime spike_delay();
    return CAPACITANCE * SWING / photocurrent * 1e9;
  endfunction

  // note when the node stops integrating
  always @(posedge reset or negedge sense or negedge en) parked = $realtime;

  // A frame's threshold crossing runs as its own thread, so a crossing left over from a stopped frame
  // cannot hide the next one. It only fires if nothing parked the node since its own reset fell.
  always @(negedge reset) begin
    if (en && sense && photocurrent > 0.0) begin
      released = $realtime;
      delay = spike_delay();
      fork
        begin
          #(delay);
          if (parked < released && $realtime >= released + delay - 1e-3) latched = 1'b1;
        end
      join_none
    end
  end

  // clear the latch in reset
  always @(posedge reset) latched = 1'b0;

  assign spike = latched && en;

endmodule
