`timescale 1ns / 1ps

module search_tb;

  real    target_hz;
  integer range_arg;
  integer cycle_limit;
  real    half_period_ns;
  integer cycle;
  integer record_cycles;
  string  record_name;
  integer record = 0;

  logic       clk_ref = 1'b0;
  logic       en = 1'b0;
  logic       range_hi = 1'b0;
  logic [7:0] code_dac;
  logic       slicer_on;
  logic       slicer_clk;
  logic       done;
  real        vi_mv, vq_mv, envelope_mvpp;

  oveq_ctrl ctrl (
    .clk_ref(clk_ref), .en(en), .ovr(1'b0), .code_pin(8'd0), .slicer_clk(slicer_clk),
    .code_dac(code_dac), .slicer_on(slicer_on), .done(done)
  );

  oveq_model model (
    .en(en), .range_hi(range_hi), .code(code_dac), .slicer_on(slicer_on),
    .vi_mv(vi_mv), .vq_mv(vq_mv), .envelope_mvpp(envelope_mvpp), .slicer_clk(slicer_clk)
  );

  // reference clock at eight times the target
  initial begin
    if (!$value$plusargs("target_hz=%f", target_hz) || !$value$plusargs("range_hi=%d", range_arg)
        || !$value$plusargs("cycle_limit=%d", cycle_limit) || !$value$plusargs("record=%s", record_name)
        || !$value$plusargs("record_cycles=%d", record_cycles))
      $fatal(1, "need +target_hz=, +range_hi=, +cycle_limit=, +record= and +record_cycles=");
    half_period_ns = 1.0e9 / (8.0 * target_hz) / 2.0;
    range_hi = range_arg[0];
    forever #(half_period_ns) clk_ref = !clk_ref;
  end

  initial begin
    #1;
    repeat (16) @(posedge clk_ref);
    en = 1'b1;

    cycle = 0;
    while (done !== 1'b1 && cycle < cycle_limit) begin
      @(posedge clk_ref);
      cycle = cycle + 1;
    end
    if (done !== 1'b1)
      $fatal(1, "done not asserted within %0d reference cycles, code %0d", cycle_limit, code_dac);

    // vi from done on, for the frequency of the final code
    record = $fopen(record_name, "w");
    if (record == 0)
      $fatal(1, "cannot write %0s", record_name);
    $fdisplay(record, "time vi");
    repeat (record_cycles) @(posedge clk_ref);
    $fclose(record);
    record = 0;

    // the result must hold with the slicer gated off
    if (done !== 1'b1 || slicer_on !== 1'b0)
      $fatal(1, "done %b, slicer_on %b after the search", done, slicer_on);
    $display("model f_full_low %.9e c_low %.9e base_low %.9e f_full_high %.9e c_high %.9e base_high %.9e",
             model.f_full_low, model.c_low, model.base_low, model.f_full_high, model.c_high,
             model.base_high);
    $display("model amp_mvpp %.9e start_fraction %.9e tau_cycles %.9e wake_s %.9e slicer_min_mvpp %.9e",
             model.amp_mvpp, model.start_fraction, model.tau_cycles, model.wake_s,
             model.slicer_min_mvpp);
    $display("result code %0d cycles %0d", code_dac, cycle);
    $finish;
  end

  always @(vi_mv)
    if (record != 0)
      $fdisplay(record, "%.12e %.9e", $realtime * 1.0e-9, vi_mv * 1.0e-3);

endmodule
