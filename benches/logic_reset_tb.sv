`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int RESET_CYCLES = 5;
  localparam int RUN_CYCLES = 40_000;
  localparam int OUTPUT_BITS = 10;
  localparam int SLICER_REGISTERS = 6;
  localparam int COUNT_LIMIT = 20_000;

  logic       clk_ref = 1'b0;
  logic       en;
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

  // 16 MHz reference, slicer near f_ref / 8 while it is on and silent while it is off
  always #31.25 clk_ref = ~clk_ref;

  always begin
    #(slicer_on === 1'b1 ? 251.3 : 50.0);
    slicer_clk = slicer_on === 1'b1 && !slicer_clk;
  end

  // every output bit at every reference edge from the first one
  logic [OUTPUT_BITS-1:0] outputs, seen_unknown = '0;

  assign outputs = {code_dac, slicer_on, done};

  always @(clk_ref)
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen_unknown[i] = 1'b1;

  // slicer domain held in reset while en is low, with its clock silent
  // the names are those that synthesis keeps, so the same probes serve the netlist
  logic [SLICER_REGISTERS-1:0] slicer_state, seen_unreset = '0;
  string slicer_names[SLICER_REGISTERS] = '{"count", "request_last", "request_slc", "request_meta",
                                             "slc_rst_n", "slc_rst_meta"};

  assign slicer_state = {dut.slc_rst_meta, dut.slc_rst_n, dut.request_meta, dut.request_slc,
                         dut.request_last, |dut.count !== 1'b0};

  always @(clk_ref)
    if (en === 1'b0)
      for (int i = 0; i < SLICER_REGISTERS; i++)
        if (slicer_state[i] !== 1'b0) begin
          if (!seen_unreset[i])
            $display("FAIL %s not reset while en is low at %0t", slicer_names[i], $realtime);
          seen_unreset[i] = 1'b1;
        end

  task automatic release_en;
    repeat (RESET_CYCLES) @(posedge clk_ref);
    @(negedge clk_ref);
    en = 1'b1;
  endtask

  initial begin
    int unknown;
    int failures;
    int cycle;

    // nonblocking, so that every process sees the fall from x at time zero
    en <= 1'b0;
    release_en;

    // en falls while the slicer domain counts, and its clock stops with the slicer
    cycle = 0;
    while (!(dut.request_slc === 1'b1 && dut.count > 8) && cycle < COUNT_LIMIT) begin
      @(negedge clk_ref);
      cycle++;
    end
    failures = 0;
    if (cycle == COUNT_LIMIT) begin
      $display("FAIL slicer domain never counted");
      failures++;
    end
    $display("en falls at %0t with the slicer count at %0d", $realtime, dut.count);
    en <= 1'b0;
    release_en;

    // search, override in the middle, then the search again
    for (cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(negedge clk_ref);
      if (cycle == RUN_CYCLES / 4) ovr = 1'b1;
      if (cycle == RUN_CYCLES / 4 + 500) code_pin = 8'ha7;
      if (cycle == RUN_CYCLES / 4 + 1000) ovr = 1'b0;
    end

    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown += seen_unknown[i];
    for (int i = 0; i < SLICER_REGISTERS; i++) failures += seen_unreset[i];
    $display("final code %0d, done %b", code_dac, done);
    $display("logic.failures = %0d", failures);
    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
