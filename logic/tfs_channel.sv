// tfs_channel behavioural view

`timescale 1ns / 1ps

module tfs_channel (
`ifdef USE_POWER_PINS
    inout  wire vdd,
    inout  wire vss,
`endif
    input  wire ibias,
    input  wire vreset,
    input  wire vthreshold,
    inout  wire pd,
    input  wire vpark,
    input  wire en,
    input  wire reset,
    input  wire sense,
    output wire spike,
    output wire req_n
);

  // outputs are unknown unless the supplies are
`ifdef USE_POWER_PINS
  wire powered = (vdd === 1'b1) && (vss === 1'b0);
`else
  wire powered = 1'b1;
`endif
  wire latched;

  // node, comparator and latch; set the light with channel.illuminate(amperes)
  tfs_channel_model channel (
      .en   (en && powered),
      .reset(reset),
      .sense(sense),
      .spike(latched)
  );

  // open-drain request, low while a spike is latched and reset is low
  assign spike = powered ? latched : 1'bx;
  assign req_n = !powered ? 1'bx : (latched && !reset) ? 1'b0 : 1'bz;

endmodule
