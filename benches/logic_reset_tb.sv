`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int RESET_CYCLES = 5;
  localparam int RUN_CYCLES = 40_000;
  localparam int OUTPUT_BITS = 10;

  logic       clk_ref = 1'b0;
  logic       en = 1'b0;
  logic       ovr = 1'b0;
  logic [7:0] code_pin = 8'h5a;
  logic       slicer_clk = 1'b0;
  logic [7:0] code_dac;
  logic       slicer_on;
  logic       done;

  oveq_ctrl dut (
    .clk_ref(clk_ref), .en(en), .ovr(ovr), .code_pin(code_pin), .slicer_clk(slicer_clk),
    .code_dac(code_dac), .slicer_on(slicer_on), .done(done)
  );

  // 16 MHz reference, slicer near f_ref / 8 while it is on
  always #31.25 clk_ref = ~clk_ref;

  always begin
    #(slicer_on === 1'b1 ? 251.3 : 50.0);
    slicer_clk = slicer_on === 1'b1 && !slicer_clk;
  end

  // every output bit at every reference edge after release
  logic [OUTPUT_BITS-1:0] outputs, seen_unknown = '0;
  logic                   released = 1'b0;

  assign outputs = {code_dac, slicer_on, done};

  always @(clk_ref)
    if (released)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen_unknown[i] = 1'b1;

  initial begin
    int unknown;
    int cycle;

    repeat (RESET_CYCLES) @(posedge clk_ref);
    @(negedge clk_ref);
    en = 1'b1;
    released = 1'b1;

    // search, override in the middle, then the search again
    for (cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(negedge clk_ref);
      if (cycle == RUN_CYCLES / 4) ovr = 1'b1;
      if (cycle == RUN_CYCLES / 4 + 500) code_pin = 8'ha7;
      if (cycle == RUN_CYCLES / 4 + 1000) ovr = 1'b0;
    end

    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown += seen_unknown[i];
    $display("final code %0d, done %b", code_dac, done);
    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
