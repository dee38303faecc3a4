// calmspike macro view bench

`timescale 1ns / 1ps

module tfs_channel_view_tb;

  logic en = 1'b0;
  logic reset = 1'b1;
  logic sense = 1'b0;
  wire spike;
  wire req_n;
  int failures = 0;
  realtime released;

  // request row pull-up
  pullup (req_n);

`ifdef USE_POWER_PINS
`ifdef UNPOWERED
  supply0 vdd;
`else
  supply1 vdd;
`endif
  supply0 vss;
`endif

  tfs_channel dut (
`ifdef USE_POWER_PINS
      .vdd       (vdd),
      .vss       (vss),
`endif
      .ibias     (1'b0),
      .vreset    (1'b0),
      .vthreshold(1'b0),
      .pd        (),
      .vpark     (1'b0),
      .en        (en),
      .reset     (reset),
      .sense     (sense),
      .spike     (spike),
      .req_n     (req_n)
  );

  // report a failed check
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s", $realtime, what);
    end
  endtask

  initial begin
    dut.channel.illuminate(10e-9);

    // wake and reset for 1.6 us
    #100 en = 1'b1;
    sense = 1'b1;
    #1600 check(spike === 1'b0 && req_n === 1'b1, "idle outputs in reset");

    // integrate 10 nA: 200 fF times 0.5 V over 10 nA is 10 us
    reset = 1'b0;
    released = $realtime;
    #9990 check(spike === 1'b0 && req_n === 1'b1, "no spike 10 ns before the crossing");
    #20 check(spike === 1'b1 && req_n === 1'b0, "spike and request 10 ns after the crossing");

    // acknowledge powers the channel down and releases the request
    #300 en = 1'b0;
    sense = 1'b0;
    reset = 1'b1;
    #10 check(spike === 1'b0 && req_n === 1'b1, "request released at power-down");

    // a parked photodiode never spikes
    en = 1'b1;
    #1600 reset = 1'b0;
    sense = 1'b0;
    #20000 check(spike === 1'b0 && req_n === 1'b1, "no spike with the photodiode parked");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
