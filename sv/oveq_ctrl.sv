`timescale 1ns / 1ps

module oveq_ctrl #(
  parameter int WINDOW = 2048,
  parameter int TARGET = 256,
  parameter int SETTLE = 32,
  parameter int TIMEOUT = 64,
  parameter int MIN_COUNT = 2
) (
  input  logic       clk_ref,
  input  logic       en,
  input  logic       ovr,
  input  logic [7:0] code_pin,
  input  logic       slicer_clk,
  output logic [7:0] code_dac,
  output logic       slicer_on,
  output logic       done
);

  localparam int COUNT_BITS = 16;
  localparam int TIMER_BITS = $clog2(WINDOW + 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE_WAIT,
    OPEN,
    CLOSE_WAIT,
    DECIDE,
    FINISHED
  } state_t;

  // reference reset synchroniser
  logic ref_rst_meta, ref_rst_n;

  always_ff @(posedge clk_ref or negedge en)
    if (!en) {ref_rst_n, ref_rst_meta} <= 2'b00;
    else {ref_rst_n, ref_rst_meta} <= {ref_rst_meta, 1'b1};

  // slicer reset synchroniser
  logic slc_rst_meta, slc_rst_n;

  always_ff @(posedge slicer_clk or negedge en)
    if (!en) {slc_rst_n, slc_rst_meta} <= 2'b00;
    else {slc_rst_n, slc_rst_meta} <= {slc_rst_meta, 1'b1};

  // slicer-domain window count
  // the count lives here because a trial code can run the slicer faster than the reference
  // clock, and the resynchronised request returns as the acknowledge, so that a close takes at
  // most two slicer periods and a slicer down to about f_ref / 31 answers within the timeout
  logic                  request;
  logic                  request_meta, request_slc;
  logic                  request_last;
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge slicer_clk or negedge slc_rst_n)
    if (!slc_rst_n) begin
      request_meta <= 1'b0;
      request_slc <= 1'b0;
      request_last <= 1'b0;
      count <= '0;
    end else begin
      {request_slc, request_meta} <= {request_meta, request};
      request_last <= request_slc;
      if (request_slc && !request_last) count <= 1;
      else if (request_slc && count != '1) count <= count + 1'b1;
    end

  // acknowledge into the reference domain
  // count stops on the slicer edge that drops request_slc, so it is steady once active_ref falls
  logic active_meta, active_ref;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) {active_ref, active_meta} <= 2'b00;
    else {active_ref, active_meta} <= {active_meta, request_slc};

  // ovr for the sequencer
  logic ovr_meta, ovr_ref;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) {ovr_ref, ovr_meta} <= 2'b11;
    else {ovr_ref, ovr_meta} <= {ovr_meta, ovr};

  // search sequencer
  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic [7:0]            code_trial;
  logic [7:0]            code_kept;
  logic [7:0]            bit_mask;
  logic                  confirm;
  logic                  previous_valid;
  logic [COUNT_BITS-1:0] previous_count;
  logic                  neighbour_step;
  logic [COUNT_BITS-1:0] kept_count;
  logic                  seen_active;
  logic [COUNT_BITS-1:0] window_count;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
    return (value > TARGET) ? value - TARGET : TARGET - value;
  endfunction

  function automatic logic [COUNT_BITS-1:0] distance_pair(input logic [COUNT_BITS-1:0] a,
                                                          input logic [COUNT_BITS-1:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  // binary step
  logic [7:0] code_next;
  logic       slower;
  logic       agreed;

  assign slower = window_count > TARGET;
  assign code_next = slower ? (code_trial & ~bit_mask) | (bit_mask >> 1)
                            : code_trial | (bit_mask >> 1);
  assign agreed = previous_valid && distance_pair(previous_count, window_count) <= 1;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= IDLE;
      timer <= '0;
      request <= 1'b0;
      code_trial <= 8'd128;
      code_kept <= 8'd128;
      bit_mask <= 8'd128;
      confirm <= 1'b1;
      previous_valid <= 1'b0;
      previous_count <= '0;
      neighbour_step <= 1'b0;
      kept_count <= '0;
      seen_active <= 1'b0;
      window_count <= '0;
      done <= 1'b0;
    end else if (ovr_ref) begin
      state <= IDLE;
      request <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          code_trial <= 8'd128;
          bit_mask <= 8'd128;
          confirm <= 1'b1;
          previous_valid <= 1'b0;
          neighbour_step <= 1'b0;
          timer <= '0;
          state <= SETTLE_WAIT;
        end

        // settle, and let the last close finish
        SETTLE_WAIT: begin
          if (timer < SETTLE) timer <= timer + 1'b1;
          else if (!active_ref) begin
            timer <= '0;
            seen_active <= 1'b0;
            request <= 1'b1;
            state <= OPEN;
          end else if (timer < SETTLE + TIMEOUT) timer <= timer + 1'b1;
          else timer <= '0;
        end

        OPEN: begin
          if (active_ref) seen_active <= 1'b1;
          if (timer < WINDOW - 1) timer <= timer + 1'b1;
          else begin
            timer <= '0;
            request <= 1'b0;
            state <= CLOSE_WAIT;
          end
        end

        // read the count once the slicer domain has closed
        CLOSE_WAIT: begin
          if (active_ref) seen_active <= 1'b1;
          if (!active_ref && seen_active) begin
            window_count <= count;
            timer <= '0;
            state <= DECIDE;
          end else if (timer < TIMEOUT) timer <= timer + 1'b1;
          else begin
            timer <= '0;
            confirm <= 1'b1;
            previous_valid <= 1'b0;
            state <= SETTLE_WAIT;
          end
        end

        // the slicer biases itself after enable, and a window that follows silence can be cut
        // short, so the next decision waits for two successive counts within one of each other
        DECIDE: begin
          timer <= '0;
          state <= SETTLE_WAIT;
          if (window_count < MIN_COUNT) begin
            confirm <= 1'b1;
            previous_valid <= 1'b0;
          end else if (confirm && !agreed) begin
            previous_valid <= 1'b1;
            previous_count <= window_count;
          end else begin
            confirm <= 1'b0;
            previous_valid <= 1'b0;
            if (bit_mask != 0) begin
              code_trial <= code_next;
              bit_mask <= bit_mask >> 1;
            end else if (!neighbour_step) begin
              // upper neighbour, clamped at 255
              code_kept <= code_trial;
              kept_count <= window_count;
              if (code_trial == 8'd255) state <= FINISHED;
              else begin
                neighbour_step <= 1'b1;
                code_trial <= code_trial + 1'b1;
              end
            end else begin
              if (distance(window_count) >= distance(kept_count)) code_trial <= code_kept;
              state <= FINISHED;
            end
          end
        end

        FINISHED: begin
          done <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

  // outputs
  assign code_dac = ovr ? code_pin : code_trial;
  assign slicer_on = en && !ovr && !done;

endmodule
