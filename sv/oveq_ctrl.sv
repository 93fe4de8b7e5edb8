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

  // reference-domain reset, asserted by en low and released on the clock
  logic ref_rst_meta, ref_rst_n;

  always_ff @(posedge clk_ref or negedge en)
    if (!en) {ref_rst_n, ref_rst_meta} <= 2'b00;
    else {ref_rst_n, ref_rst_meta} <= {ref_rst_meta, 1'b1};

  // slicer-domain reset, same source
  logic slc_rst_meta, slc_rst_n;

  always_ff @(posedge slicer_clk or negedge en)
    if (!en) {slc_rst_n, slc_rst_meta} <= 2'b00;
    else {slc_rst_n, slc_rst_meta} <= {slc_rst_meta, 1'b1};

  // slicer-domain counter
  // the window request is resynchronised here, because a trial code can run the slicer faster
  // than the reference clock; the resynchronised request itself goes back as the acknowledge,
  // so a close costs two slicer periods and a slicer down to about f_ref / 31 beats the timeout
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

  // acknowledge back in the reference domain; count is still from the edge that dropped it
  logic active_meta, active_ref;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) {active_ref, active_meta} <= 2'b00;
    else {active_ref, active_meta} <= {active_meta, request_slc};

  // ovr resynchronised for the sequencer; the code multiplexer follows the pin directly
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
  logic                  first_pending;
  logic                  first_valid;
  logic [COUNT_BITS-1:0] first_count;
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

  // next code of the binary search once the trial's count is known
  logic [7:0] code_next;
  logic       slower;

  assign slower = window_count > TARGET;
  assign code_next = slower ? (code_trial & ~bit_mask) | (bit_mask >> 1)
                            : code_trial | (bit_mask >> 1);

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= IDLE;
      timer <= '0;
      request <= 1'b0;
      code_trial <= 8'd128;
      code_kept <= 8'd128;
      bit_mask <= 8'd128;
      first_pending <= 1'b1;
      first_valid <= 1'b0;
      first_count <= '0;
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
          first_pending <= 1'b1;
          first_valid <= 1'b0;
          neighbour_step <= 1'b0;
          timer <= '0;
          state <= SETTLE_WAIT;
        end

        // wait after a code change, and for the previous handshake to finish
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

        // the count is read only once the slicer domain has closed, or the window is silent
        CLOSE_WAIT: begin
          if (active_ref) seen_active <= 1'b1;
          if (!active_ref && seen_active) begin
            window_count <= count;
            timer <= '0;
            state <= DECIDE;
          end else if (timer < TIMEOUT) timer <= timer + 1'b1;
          else begin
            timer <= '0;
            state <= SETTLE_WAIT;
          end
        end

        DECIDE: begin
          timer <= '0;
          if (window_count < MIN_COUNT) begin
            state <= SETTLE_WAIT;
          end else if (first_pending) begin
            // the first decision waits until two successive counts at code 128 agree within one
            first_valid <= 1'b1;
            first_count <= window_count;
            if (first_valid && distance_pair(first_count, window_count) <= 1) begin
              first_pending <= 1'b0;
              code_trial <= code_next;
              bit_mask <= bit_mask >> 1;
            end
            state <= SETTLE_WAIT;
          end else if (bit_mask != 0) begin
            code_trial <= code_next;
            bit_mask <= bit_mask >> 1;
            state <= SETTLE_WAIT;
          end else if (!neighbour_step) begin
            // the binary steps end here with code_trial as the result; try its upper neighbour
            code_kept <= code_trial;
            kept_count <= window_count;
            if (code_trial == 8'd255) state <= FINISHED;
            else begin
              neighbour_step <= 1'b1;
              code_trial <= code_trial + 1'b1;
              state <= SETTLE_WAIT;
            end
          end else begin
            if (distance(window_count) >= distance(kept_count)) code_trial <= code_kept;
            state <= FINISHED;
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
