// calmspike wake-up sequencer

`timescale 1ns / 1ps

module tfs_sequencer #(
    parameter int HOLD_CYCLES = 16,
    parameter int STOP_CYCLES = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic stop,
    input  logic spike,
    input  logic ack,
    output logic en,
    output logic reset,
    output logic sense,
    output logic req,
    output logic busy
);

  typedef enum logic [2:0] {
    IDLE      = 3'd0,
    WAKE      = 3'd1,
    INTEGRATE = 3'd2,
    STOPPING  = 3'd3,
    REQUEST   = 3'd4,
    OFF       = 3'd5
  } state_t;

  localparam int COUNT_BITS = $clog2(HOLD_CYCLES > STOP_CYCLES ? HOLD_CYCLES + 1 : STOP_CYCLES + 1);

  state_t state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [1:0] spike_sync, ack_sync;
  logic start_last;
  logic spike_seen, ack_seen, start_rise;

  // synchronise the asynchronous inputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      spike_sync <= 2'b00;
      ack_sync   <= 2'b00;
    end else begin
      spike_sync <= {spike_sync[0], spike};
      ack_sync   <= {ack_sync[0], ack};
    end
  end

  assign spike_seen = spike_sync[1];
  assign ack_seen   = ack_sync[1];

  // A start held high must not begin a second frame, so only its rising edge counts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_last <= 1'b1;
    else start_last <= start;
  end

  assign start_rise = start && !start_last;

  // next state
  always_comb begin
    state_next = state;
    count_next = count;
    unique case (state)
      IDLE: begin
        if (start_rise) begin
          state_next = WAKE;
          count_next = COUNT_BITS'(HOLD_CYCLES - 1);
        end
      end
      WAKE: begin
        if (count == '0) state_next = INTEGRATE;
        else count_next = count - 1'b1;
      end
      INTEGRATE: begin
        if (spike_seen) begin
          state_next = REQUEST;
        end else if (stop) begin
          state_next = STOPPING;
          count_next = COUNT_BITS'(STOP_CYCLES - 1);
        end
      end
      STOPPING: begin
        if (count != '0) count_next = count - 1'b1;
        else if (spike_seen) state_next = REQUEST;
        else state_next = OFF;
      end
      REQUEST: begin
        if (ack_seen) state_next = OFF;
      end
      OFF: begin
        if (!ack_seen) state_next = IDLE;
      end
      default: state_next = IDLE;
    endcase
  end

  // state and registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      en    <= 1'b0;
      reset <= 1'b1;
      sense <= 1'b0;
      req   <= 1'b0;
      busy  <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      en    <= state_next == WAKE || state_next == INTEGRATE || state_next == STOPPING || state_next == REQUEST;
      reset <= state_next == IDLE || state_next == WAKE || state_next == OFF;
      sense <= state_next == WAKE || state_next == INTEGRATE || state_next == REQUEST;
      req   <= state_next == REQUEST;
      busy  <= state_next != IDLE;
    end
  end

endmodule
