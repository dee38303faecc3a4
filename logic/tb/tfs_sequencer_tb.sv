// calmspike sequencer bench

`timescale 1ns / 1ps

module tfs_sequencer_tb;

  localparam int HOLD_CYCLES = 16;
  localparam int STOP_CYCLES = 3;
  localparam realtime PERIOD = 100.0;
  localparam realtime FIRST_EDGE = PERIOD / 2;
  localparam realtime SKEW = 30.0;
  localparam realtime NONE = -1.0;
  localparam real CAPACITANCE = 200e-15;
  localparam real SWING = 0.5;
  localparam int LATE_ACK_CLOCKS = 500;
  localparam int WATCHDOG_CLOCKS = 20000;

  // en reset sense req busy
  localparam logic [4:0] IDLE_OUT = 5'b01000;
  localparam logic [4:0] WAKE_OUT = 5'b11101;
  localparam logic [4:0] INTEGRATE_OUT = 5'b10101;
  localparam logic [4:0] STOPPING_OUT = 5'b10001;
  localparam logic [4:0] REQUEST_OUT = 5'b10111;
  localparam logic [4:0] OFF_OUT = 5'b01001;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic stop = 1'b0;
  logic ack = 1'b0;
  logic stray = 1'b0;
  logic channel_spike, spike;
  logic en, reset, sense, req, busy;

  // A stray pulse stands for a spike that the channel model would never give, such as one outside integrate.
  assign spike = channel_spike | stray;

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

  tfs_channel_model #(
      .CAPACITANCE(CAPACITANCE),
      .SWING(SWING)
  ) channel (
      .en   (en),
      .reset(reset),
      .sense(sense),
      .spike(channel_spike)
  );

  always #(PERIOD / 2) clk = ~clk;

  // stop a bench that hangs
  initial begin
    repeat (WATCHDOG_CLOCKS) @(posedge clk);
    $fatal(1, "bench still running after %0d clocks", WATCHDOG_CLOCKS);
  end

  // output events of the current frame
  realtime en_rose, en_fell, reset_rose, reset_fell, sense_fell, req_rose, req_fell, busy_rose, busy_fell;
  realtime spike_rose;
  int en_rises, req_rises, busy_rises;

  always @(posedge en) begin
    en_rose = $realtime;
    en_rises++;
  end
  always @(negedge en) en_fell = $realtime;
  always @(posedge reset) reset_rose = $realtime;
  always @(negedge reset) reset_fell = $realtime;
  always @(negedge sense) sense_fell = $realtime;
  always @(posedge req) begin
    req_rose = $realtime;
    req_rises++;
  end
  always @(negedge req) req_fell = $realtime;
  always @(posedge busy) begin
    busy_rose = $realtime;
    busy_rises++;
  end
  always @(negedge busy) busy_fell = $realtime;
  always @(posedge channel_spike) spike_rose = $realtime;

  // case bookkeeping
  string case_name;
  int case_failures = 0;
  int failures = 0;
  realtime started, stopped, acked, released;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      case_failures++;
      $display("  %s failed: %s (at %0.3f ns)", case_name, what, $realtime);
    end
  endtask

  task automatic check_time(input string what, input realtime seen, input realtime expected);
    check(seen > expected - 1e-3 && seen < expected + 1e-3,
          $sformatf("%s at %0.3f ns, expected at %0.3f ns", what, seen, expected));
  endtask

  task automatic check_outputs(input string phase, input logic [4:0] expected);
    check({en, reset, sense, req, busy} === expected,
          $sformatf("%s: en reset sense req busy %b, expected %b", phase, {en, reset, sense, req, busy}, expected));
  endtask

  task automatic clear_times();
    en_rose = NONE;
    en_fell = NONE;
    reset_rose = NONE;
    reset_fell = NONE;
    sense_fell = NONE;
    req_rose = NONE;
    req_fell = NONE;
    busy_rose = NONE;
    busy_fell = NONE;
    spike_rose = NONE;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    en_rises = 0;
    req_rises = 0;
    busy_rises = 0;
    clear_times();
    $display("running %s", name);
    check_outputs("idle before the case", IDLE_OUT);
  endtask

  task automatic end_case();
    failures += case_failures;
    $display("%s: %0d failures", case_name, case_failures);
  endtask

  // timing helpers
  function automatic realtime edge_after(input realtime moment);
    return FIRST_EDGE + PERIOD * ($floor((moment - FIRST_EDGE) / PERIOD) + 1.0);
  endfunction

  function automatic realtime spike_time(input real amperes);
    return CAPACITANCE * SWING / amperes * 1e9;
  endfunction

  // Inputs change SKEW after a rising edge, as an asynchronous source would, so that no input moves with the clock.
  task automatic after_edges(input int count);
    repeat (count) @(posedge clk);
    #(SKEW);
  endtask

  task automatic after_moment(input realtime moment, input int count);
    while ($realtime < moment) @(posedge clk);
    after_edges(count);
  endtask

  task automatic pulse_start();
    start = 1'b1;
    after_edges(1);
    start = 1'b0;
  endtask

  // pulse ack or a stray spike for a number of clocks
  task automatic pulse_ack(input int clocks);
    ack = 1'b1;
    after_edges(clocks);
    ack = 1'b0;
  endtask

  task automatic pulse_stray(input int clocks);
    stray = 1'b1;
    after_edges(clocks);
    stray = 1'b0;
  endtask

  // start a frame and check its wake-up
  task automatic start_frame();
    clear_times();
    started = $realtime;
    pulse_start();
    check_time("en rising", en_rose, edge_after(started));
    check_time("busy rising", busy_rose, edge_after(started));
    check_outputs("wake", WAKE_OUT);
  endtask

  task automatic check_integrate();
    check_time("reset falling", reset_fell, en_rose + HOLD_CYCLES * PERIOD);
    check_outputs("integrate", INTEGRATE_OUT);
  endtask

  // wait for the channel's spike and check the request
  task automatic expect_request(input real amperes);
    after_moment(reset_fell + spike_time(amperes), 3);
    check_time("spike", spike_rose, reset_fell + spike_time(amperes));
    check_time("req rising", req_rose, edge_after(spike_rose) + 2 * PERIOD);
    check_outputs("request", REQUEST_OUT);
  endtask

  // acknowledge and check the power-down
  task automatic finish_frame();
    check(en_fell == NONE, "en fell before the acknowledge");
    ack = 1'b1;
    acked = $realtime;
    after_edges(4);
    check_time("en falling", en_fell, edge_after(acked) + 2 * PERIOD);
    check_time("req falling", req_fell, edge_after(acked) + 2 * PERIOD);
    check_time("reset rising", reset_rose, edge_after(acked) + 2 * PERIOD);
    check_time("sense falling", sense_fell, edge_after(acked) + 2 * PERIOD);
    check_outputs("off", OFF_OUT);

    ack = 1'b0;
    released = $realtime;
    after_edges(4);
    check_time("busy falling", busy_fell, edge_after(released) + 2 * PERIOD);
    check_outputs("idle", IDLE_OUT);
  endtask

  task automatic run_frame(input real amperes);
    channel.illuminate(amperes);
    start_frame();
    after_edges(HOLD_CYCLES / 2);
    check_outputs("wake", WAKE_OUT);
    after_edges(HOLD_CYCLES / 2);
    check_integrate();
    expect_request(amperes);
    after_edges(5);
    check_outputs("request", REQUEST_OUT);
    finish_frame();
  endtask

  // cases
  task automatic normal_frame();
    begin_case("normal_frame");
    run_frame(12e-9);
    check(en_rises == 1, $sformatf("%0d en pulses, expected 1", en_rises));
    check(req_rises == 1, $sformatf("%0d requests, expected 1", req_rises));
    end_case();
  endtask

  task automatic stop_in_integrate();
    begin_case("stop_in_integrate");
    channel.illuminate(0.0);
    start_frame();
    after_edges(HOLD_CYCLES + 20);
    check_integrate();

    stop = 1'b1;
    stopped = $realtime;
    after_edges(1);
    stop = 1'b0;
    check_time("sense falling", sense_fell, edge_after(stopped));
    check_outputs("stopping", STOPPING_OUT);
    after_edges(STOP_CYCLES - 1);
    check_outputs("last clock of stopping", STOPPING_OUT);

    after_edges(1);
    check_time("en falling", en_fell, edge_after(stopped) + STOP_CYCLES * PERIOD);
    check_time("reset rising", reset_rose, edge_after(stopped) + STOP_CYCLES * PERIOD);
    check_outputs("off", OFF_OUT);
    after_edges(1);
    check_time("busy falling", busy_fell, edge_after(stopped) + (STOP_CYCLES + 1) * PERIOD);
    check_outputs("idle", IDLE_OUT);

    after_edges(20);
    check(req_rises == 0, $sformatf("%0d requests, expected none", req_rises));
    end_case();
  endtask

  // Stop lands before the first synchroniser edge, between the two, or after both, while the spike is latched.
  task automatic stop_with_spike_latched();
    realtime expected;
    begin_case("stop_with_spike_latched");
    channel.illuminate(12e-9);
    for (int place = 0; place < 3; place++) begin
      start_frame();
      after_edges(HOLD_CYCLES);
      check_integrate();
      @(posedge channel_spike);
      if (place == 0) #(10.0);
      else after_edges(place);

      stop = 1'b1;
      stopped = $realtime;
      after_edges(1);
      stop = 1'b0;
      if (place < 2) begin
        check_outputs($sformatf("stopping, stop at place %0d", place), STOPPING_OUT);
        check(channel_spike === 1'b1, "spike dropped in stopping");
        expected = edge_after(stopped) + STOP_CYCLES * PERIOD;
      end else begin
        expected = edge_after(spike_rose) + 2 * PERIOD;
      end

      after_edges(STOP_CYCLES + 1);
      check_time($sformatf("req rising, stop at place %0d", place), req_rose, expected);
      check_outputs($sformatf("request, stop at place %0d", place), REQUEST_OUT);
      finish_frame();
    end
    check(req_rises == 3, $sformatf("%0d requests in 3 frames", req_rises));
    end_case();
  endtask

  task automatic early_and_late_ack();
    begin_case("early_and_late_ack");
    pulse_ack(4);
    after_edges(4);
    check(busy_rises == 0, "ack in idle started a frame");
    check_outputs("idle after an ack", IDLE_OUT);

    channel.illuminate(7e-9);
    start_frame();
    after_edges(2);
    pulse_ack(4);
    after_edges(HOLD_CYCLES);
    check_integrate();

    after_edges(10);
    pulse_ack(4);
    after_edges(4);
    check_outputs("integrate after an early ack", INTEGRATE_OUT);
    expect_request(7e-9);

    after_edges(LATE_ACK_CLOCKS);
    check_outputs("request waiting for a late ack", REQUEST_OUT);
    check(req_fell == NONE, "req fell without an acknowledge");
    finish_frame();
    check(req_rises == 1, $sformatf("%0d requests, expected 1", req_rises));
    end_case();
  endtask

  task automatic spike_outside_integrate();
    begin_case("spike_outside_integrate");
    pulse_stray(3);
    after_edges(4);
    check(busy_rises == 0, "spike in idle started a frame");
    check_outputs("idle after a spike", IDLE_OUT);

    channel.illuminate(12e-9);
    start_frame();
    after_edges(2);
    pulse_stray(3);
    after_edges(HOLD_CYCLES);
    check(req_rises == 0, "spike in wake raised a request");
    check_integrate();
    expect_request(12e-9);

    after_edges(2);
    ack = 1'b1;
    acked = $realtime;
    after_edges(4);
    check_outputs("off", OFF_OUT);
    pulse_stray(3);
    after_edges(4);
    check_outputs("off after a spike", OFF_OUT);
    check_time("en falling", en_fell, edge_after(acked) + 2 * PERIOD);
    ack = 1'b0;
    released = $realtime;
    after_edges(4);
    check_time("busy falling", busy_fell, edge_after(released) + 2 * PERIOD);
    check_outputs("idle", IDLE_OUT);
    check(req_rises == 1, $sformatf("%0d requests, expected 1", req_rises));
    end_case();
  endtask

  task automatic start_while_busy();
    begin_case("start_while_busy");
    channel.illuminate(12e-9);
    start_frame();
    after_edges(3);
    pulse_start();
    after_edges(HOLD_CYCLES - 4);
    check_integrate();
    after_edges(5);
    pulse_start();
    expect_request(12e-9);
    pulse_start();
    after_edges(2);
    check_outputs("request after a start", REQUEST_OUT);

    ack = 1'b1;
    acked = $realtime;
    after_edges(4);
    pulse_start();
    after_edges(1);
    check_outputs("off after a start", OFF_OUT);
    check_time("en falling", en_fell, edge_after(acked) + 2 * PERIOD);
    ack = 1'b0;
    released = $realtime;
    after_edges(4);
    check_time("busy falling", busy_fell, edge_after(released) + 2 * PERIOD);

    after_edges(HOLD_CYCLES + 10);
    check_outputs("idle", IDLE_OUT);
    check(busy_rises == 1, $sformatf("%0d frames, expected 1", busy_rises));
    check(req_rises == 1, $sformatf("%0d requests, expected 1", req_rises));
    end_case();
  endtask

  task automatic start_held();
    begin_case("start_held");
    channel.illuminate(30e-9);
    clear_times();
    start = 1'b1;
    started = $realtime;
    after_edges(1);
    check_time("en rising", en_rose, edge_after(started));
    after_edges(HOLD_CYCLES);
    check_integrate();
    expect_request(30e-9);
    after_edges(2);
    finish_frame();

    // hold start through one more frame's length
    after_edges(HOLD_CYCLES + $rtoi(spike_time(30e-9) / PERIOD) + 10);
    check_outputs("idle with start held", IDLE_OUT);
    start = 1'b0;
    after_edges(4);
    check_outputs("idle after start falls", IDLE_OUT);
    check(busy_rises == 1, $sformatf("%0d frames, expected 1", busy_rises));
    check(req_rises == 1, $sformatf("%0d requests, expected 1", req_rises));
    end_case();
  endtask

  task automatic reset_in_frame();
    begin_case("reset_in_frame");
    channel.illuminate(12e-9);

    start_frame();
    after_edges(HOLD_CYCLES + 10);
    check_integrate();
    rst_n = 1'b0;
    #(10.0);
    check_outputs("reset in integrate", IDLE_OUT);
    after_edges(3);
    check_outputs("held in reset", IDLE_OUT);
    rst_n = 1'b1;
    after_moment(reset_fell + spike_time(12e-9), 4);
    check_outputs("idle after reset in integrate", IDLE_OUT);
    check(req_rises == 0, "request after reset in integrate");

    start_frame();
    after_edges(HOLD_CYCLES);
    check_integrate();
    expect_request(12e-9);
    rst_n = 1'b0;
    #(10.0);
    check_outputs("reset in request", IDLE_OUT);
    after_edges(1);
    start = 1'b1;
    after_edges(2);
    rst_n = 1'b1;
    after_edges(10);
    check_outputs("idle after reset in request, start held", IDLE_OUT);
    start = 1'b0;
    after_edges(2);
    check_outputs("idle after reset in request", IDLE_OUT);
    check(busy_rises == 2, $sformatf("%0d frames, expected 2", busy_rises));

    run_frame(12e-9);
    check(req_rises == 2, $sformatf("%0d requests, expected 2", req_rises));
    end_case();
  endtask

  initial begin
    after_edges(2);
    rst_n = 1'b1;
    after_edges(2);

    normal_frame();
    stop_in_integrate();
    stop_with_spike_latched();
    early_and_late_ack();
    spike_outside_integrate();
    start_while_busy();
    start_held();
    reset_in_frame();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
