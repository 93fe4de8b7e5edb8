`timescale 1ns / 1ps

module model_tb;

  integer range_arg, code_arg, code_after;
  real    slicer_ns, change_ns, stop_ns;

  logic       en = 1'b0;
  logic       range_hi = 1'b0;
  logic [7:0] code = 8'd0;
  logic       slicer_on = 1'b0;
  logic       slicer_clk;
  real        vi_mv, vq_mv, envelope_mvpp;

  oveq_model model (
    .en(en), .range_hi(range_hi), .code(code), .slicer_on(slicer_on),
    .vi_mv(vi_mv), .vq_mv(vq_mv), .envelope_mvpp(envelope_mvpp), .slicer_clk(slicer_clk)
  );

  // enable at 1 us, the slicer slicer_ns later, a code change at change_ns
  initial begin
    if (!$value$plusargs("range_hi=%d", range_arg) || !$value$plusargs("code=%d", code_arg)
        || !$value$plusargs("code_after=%d", code_after) || !$value$plusargs("slicer_ns=%f", slicer_ns)
        || !$value$plusargs("change_ns=%f", change_ns) || !$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "missing plusarg");
    range_hi = range_arg[0];
    code = code_arg[7:0];
    #1000 en = 1'b1;
    $display("enable %.3f", $realtime);
    #(slicer_ns) slicer_on = 1'b1;
    $display("slicer_on %.3f", $realtime);
  end

  initial begin
    #1;
    #(change_ns) code = code_after[7:0];
    $display("change %.3f", $realtime);
  end

  initial begin
    #1;
    #(stop_ns) $finish;
  end

  always @(posedge slicer_clk) $display("edge %.3f %.9f", $realtime, envelope_mvpp);

endmodule
