`timescale 1ns / 1ps

module logic_tb;

  localparam int WINDOW = 2048;
  localparam int TARGET = 256;
  localparam int SETTLE = 32;
  localparam int TIMEOUT = 64;
  localparam int MIN_COUNT = 2;
  localparam int STEP_CYCLES = SETTLE + WINDOW + TIMEOUT;
  localparam int SEARCH_LIMIT = 40 * STEP_CYCLES;
  localparam int HOLD_CYCLES = 2 * STEP_CYCLES;
  localparam int SILENT_WINDOWS = 12;
  localparam longint CYCLE_LIMIT = 3_000_000;

  logic       clk_ref = 1'b0;
  logic       en;
  logic       ovr = 1'b0;
  logic       range_hi = 1'b0;
  logic [7:0] code_pin = 8'd0;
  logic [7:0] code_dac;
  logic       slicer_on;
  logic       done;

  // slicer clock from the model, gated by the bench, or from a bench source
  logic model_clk;
  logic gate_open = 1'b1;
  logic use_bench_clock = 1'b0;
  logic bench_clock = 1'b0;
  logic slicer_clk;

  assign slicer_clk = use_bench_clock ? bench_clock : model_clk && gate_open;

  real vi_mv, vq_mv, envelope_mvpp;

  // the model's oscillator starts its phase only from a low enable, so keep it low while en is
  // still unknown at time zero
  logic model_en = 1'b0;

  always @(en) model_en = en === 1'b1;

  oveq_model model (
    .en(model_en), .range_hi(range_hi), .code(code_dac), .slicer_on(slicer_on),
    .vi_mv(vi_mv), .vq_mv(vq_mv), .envelope_mvpp(envelope_mvpp), .slicer_clk(model_clk)
  );

  oveq_ctrl dut (
    .clk_ref(clk_ref), .en(en), .ovr(ovr), .code_pin(code_pin), .slicer_clk(slicer_clk),
    .code_dac(code_dac), .slicer_on(slicer_on), .done(done)
  );

  // reference clock
  longint ref_half_ps = 62_500;
  real    f_ref = 8.0e6;
  longint cycles = 0;

  always #(ref_half_ps / 1000.0) clk_ref = ~clk_ref;

  always @(posedge clk_ref) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("logic_tb: cycle limit of %0d reference cycles reached", CYCLE_LIMIT);
      $fatal(1);
    end
  end

  task automatic set_target(input real target_hz);
    ref_half_ps = longint'(1.0e12 / (16.0 * target_hz) + 0.5);
    f_ref = 1.0e12 / (2.0 * ref_half_ps);
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_ref);
  endtask

  // failure log, one line for each check and case
  int    failures = 0;
  string case_name = "start";
  string reported[$];

  task automatic begin_case(input string name);
    case_name = name;
    reported.delete();
    $display("case %s", name);
  endtask

  function automatic void fail(input string check, input string detail);
    foreach (reported[i])
      if (reported[i] == check) return;
    reported.push_back(check);
    failures++;
    $display("FAIL %s: %s (%s) at %0t", case_name, check, detail, $realtime);
  endfunction

  // window counts, sampled on the falling edge when the sequencer decides
  logic decide;
  int   window_reads = 0;

  assign decide = en && dut.state == dut.DECIDE;

  // checks on done, the slicer and the code while en is high
  int         done_rises = 0;
  logic [7:0] code_at_done;

  always @(posedge done)
    if (en) begin
      done_rises++;
      code_at_done = code_dac;
      if (done_rises > 1) fail("done asserted twice", $sformatf("rise %0d", done_rises));
    end

  always @(negedge done)
    if (en && !ovr) fail("done deasserted before en fell", $sformatf("code %0d", code_dac));

  always @(negedge en) done_rises = 0;
  always @(posedge ovr) done_rises = 0;

  always @(negedge clk_ref)
    if (en && !ovr && dut.ref_rst_n === 1'b1) begin
      if ((^{done, slicer_on, code_dac}) === 1'bx)
        fail("unknown output", $sformatf("done %b slicer_on %b code %b", done, slicer_on, code_dac));
      if (done === 1'b1 && slicer_on !== 1'b0) fail("slicer on after done", "");
      if (done === 1'b1 && code_dac !== code_at_done)
        fail("code moved after done", $sformatf("%0d then %0d", code_at_done, code_dac));
      if (done !== 1'b1 && slicer_on !== 1'b1) fail("slicer off during the search", "");
    end

  // decisions after enable or silence take two counts within one of each other
  int         fresh_counts[$];
  int         last;
  logic       fresh = 1'b0;
  logic [7:0] code_armed;
  int         cut_windows = 0;

  function automatic void arm(input logic [7:0] code);
    fresh_counts.delete();
    fresh = 1'b1;
    code_armed = code;
  endfunction

  always @(posedge en) arm(8'd128);

  always @(negedge ovr) begin
    wait_cycles(4);
    arm(8'd128);
  end

  always @(negedge clk_ref) begin
    if (decide) begin
      window_reads++;
      if (fresh && dut.window_count >= MIN_COUNT) fresh_counts.push_back(dut.window_count);
    end
    if (en && !ovr && fresh && (code_dac != code_armed || done === 1'b1)) begin
      fresh = 1'b0;
      $write("  counts before the decision at code %0d:", code_armed);
      foreach (fresh_counts[i]) $write(" %0d", fresh_counts[i]);
      $write("\n");
      last = fresh_counts.size() - 1;
      if (last >= 1 && fresh_counts[0] < fresh_counts[last] - 1) cut_windows++;
      if (last < 1)
        fail("decision before two counts", $sformatf("%0d counts", last + 1));
      else if (fresh_counts[last] - fresh_counts[last - 1] > 1
               || fresh_counts[last - 1] - fresh_counts[last] > 1)
        fail("decision on counts that disagree",
             $sformatf("%0d then %0d", fresh_counts[last - 1], fresh_counts[last]));
    end
  end

  // expected result from the model's own frequency law
  function automatic real ideal_count(input logic high, input int code);
    return WINDOW * model.frequency(high, code[7:0]) / f_ref;
  endfunction

  function automatic real distance(input logic high, input int code);
    real count;
    count = ideal_count(high, code);
    return count > TARGET ? count - TARGET : TARGET - count;
  endfunction

  task automatic check_code(input logic high, input int result);
    int  best;
    real error_pct;
    best = 0;
    for (int code = 1; code < 256; code++)
      if (distance(high, code) < distance(high, best)) best = code;
    error_pct = 100.0 * (ideal_count(high, result) - TARGET) / TARGET;
    $display("  range %0d, target %.1f Hz: code %0d (nearest %0d), error %.2f %%",
             high, f_ref / 8.0, result, best, error_pct);
    if (result != best
        && (result - best > 1 || best - result > 1
            || distance(high, result) - distance(high, best) > 1.0))
      fail("final code", $sformatf("code %0d, nearest %0d, counts %.2f and %.2f", result, best,
           ideal_count(high, result), ideal_count(high, best)));
  endtask

  task automatic wait_done(output bit finished);
    int count;
    count = 0;
    while (done !== 1'b1 && count < SEARCH_LIMIT) begin
      @(posedge clk_ref);
      count++;
    end
    finished = done === 1'b1;
    if (!finished) fail("no done", $sformatf("code %0d after %0d cycles", code_dac, count));
  endtask

  task automatic restart(input logic high);
    en = 1'b0;
    wait_cycles(4);
    range_hi = high;
    @(negedge clk_ref);
    en = 1'b1;
  endtask

  task automatic finish_search(input logic high);
    bit finished;
    wait_done(finished);
    if (finished) begin
      check_code(high, code_dac);
      wait_cycles(HOLD_CYCLES);
    end
  endtask

  task automatic search(input string name, input logic high, input real target_hz);
    begin_case(name);
    set_target(target_hz);
    restart(high);
    finish_search(high);
    en = 1'b0;
  endtask

  // silent windows hold the search
  task automatic expect_silent(input int windows, input logic [7:0] code);
    int   closes, count;
    logic request_last;
    closes = 0;
    count = 0;
    request_last = dut.request;
    while (closes < windows && count < 2 * windows * STEP_CYCLES) begin
      @(negedge clk_ref);
      count++;
      if (request_last && !dut.request) closes++;
      request_last = dut.request;
    end
    if (closes < windows) fail("silent windows not repeated", $sformatf("%0d windows", closes));
    wait_cycles(STEP_CYCLES);
    if (done !== 1'b0) fail("done on a silent oscillator", $sformatf("done %b", done));
    if (code_dac !== code) fail("code moved on silent windows", $sformatf("code %0d", code_dac));
    if (slicer_on !== 1'b1) fail("slicer off on silent windows", "");
  endtask

  // bench slicer source at a ratio to the reference, from a random phase
  int seed = 20261224;
  longint slicer_half_ps = 62_500;
  longint phase_ps = 0;

  always begin
    wait (use_bench_clock);
    #(phase_ps / 1000.0);
    while (use_bench_clock) begin
      bench_clock = ~bench_clock;
      #(slicer_half_ps / 1000.0);
    end
    bench_clock = 1'b0;
  end

  task automatic ratio_case(input real ratio);
    real ideal, error;
    int  reads, start_reads;
    begin_case($sformatf("ratio %.4f", ratio));
    set_target(100.0e3);
    slicer_half_ps = longint'(ref_half_ps / ratio + 0.5);
    phase_ps = longint'(2.0 * slicer_half_ps * ($unsigned($random(seed)) % 1000) / 1000.0);
    ideal = real'(WINDOW) * ref_half_ps / slicer_half_ps;
    en = 1'b0;
    wait_cycles(4);
    use_bench_clock = 1'b1;
    wait_cycles($unsigned($random(seed)) % 16);
    #(($unsigned($random(seed)) % 1000) * ref_half_ps / 1.0e6);
    en = 1'b1;
    start_reads = window_reads;
    reads = 0;
    while (window_reads - start_reads < 4 && reads < 8 * STEP_CYCLES) begin
      @(negedge clk_ref);
      reads++;
      if (decide) begin
        $display("  window count %0d, ideal %.2f", dut.window_count, ideal);
        error = dut.window_count - ideal;
        if (error > 1.0 || error < -1.0)
          fail("window count", $sformatf("%0d against %.2f", dut.window_count, ideal));
      end
    end
    if (window_reads - start_reads < 4)
      fail("window not read", $sformatf("%0d windows", window_reads - start_reads));
    en = 1'b0;
    use_bench_clock = 1'b0;
    wait_cycles(4);
  endtask

  // override
  task automatic override_case;
    int count;
    begin_case("override");
    set_target(100.0e3);
    restart(1'b0);
    finish_search(1'b0);
    ovr = 1'b1;
    wait_cycles(3);
    for (int i = 0; i < 40; i++) begin
      @(negedge clk_ref);
      code_pin = $random(seed);
      count = 1 + $unsigned($random(seed)) % 300;
      repeat (count) begin
        #1;
        if (code_dac !== code_pin)
          fail("code not from the pins", $sformatf("%0d for %0d", code_dac, code_pin));
        if (slicer_on !== 1'b0) fail("slicer on in override", "");
        if (done !== 1'b0) fail("done in override", "");
        @(negedge clk_ref);
      end
    end
    en = 1'b0;
    wait_cycles(4);
    en = 1'b1;
    wait_cycles(3 * STEP_CYCLES);
    if (code_dac !== code_pin || slicer_on !== 1'b0 || done !== 1'b0)
      fail("override from enable",
           $sformatf("code %0d slicer_on %b done %b", code_dac, slicer_on, done));

    // back to the search
    ovr = 1'b0;
    finish_search(1'b0);
    en = 1'b0;
    ovr = 1'b0;
  endtask

  // test sequence
  real fixed_ratios[7] = '{1.0 / 16.0, 1.0 / 8.0, 0.5, 1.0, 3.0, 8.0, 24.0};

  initial begin
    real f0_low, f255_low, f0_high, f255_high, midway;
    logic late_wake;

    late_wake = $test$plusargs("late_wake");
    f0_low = model.frequency(1'b0, 8'd0);
    f255_low = model.frequency(1'b0, 8'd255);
    f0_high = model.frequency(1'b1, 8'd0);
    f255_high = model.frequency(1'b1, 8'd255);

    if (late_wake) begin
      // slicer that wakes late
      $display("slicer wake-up %.1f us", model.wake_s * 1.0e6);
      search("late wake, 50 kHz", 1'b0, 50.0e3);
      search("late wake, 20 kHz", 1'b0, 20.0e3);
      search("late wake, 150 kHz", 1'b0, 150.0e3);
      search("late wake, 300 kHz", 1'b1, 300.0e3);
      search("late wake, 1 MHz", 1'b1, 1.0e6);
      if (cut_windows == 0) fail("no window cut short by the wake-up", "");
    end else begin
      // en high from time zero with no oscillation, then the oscillator starts
      // the flip-flops take their reset from the fall of en, so en is low for 1 ns at time zero
      begin_case("en high from time zero");
      set_target(50.0e3);
      gate_open = 1'b0;
      #0 en = 1'b0;
      #1 en = 1'b1;
      expect_silent(SILENT_WINDOWS, 8'd128);
      gate_open = 1'b1;
      finish_search(1'b0);
      en = 1'b0;

      // targets over both ranges
      search("low range, code 0", 1'b0, f0_low);
      search("low range, 20 kHz", 1'b0, 20.0e3);
      midway = 0.5 * (model.frequency(1'b0, 8'd100) + model.frequency(1'b0, 8'd101));
      search("low range, midway between codes 100 and 101", 1'b0, midway);
      search("low range, 100 kHz", 1'b0, 100.0e3);
      search("low range, 200 kHz", 1'b0, 200.0e3);
      search("low range, code 255", 1'b0, f255_low);
      search("high range, code 0", 1'b1, f0_high);
      search("high range, 200 kHz", 1'b1, 200.0e3);
      midway = 0.5 * (model.frequency(1'b1, 8'd37) + model.frequency(1'b1, 8'd38));
      search("high range, midway between codes 37 and 38", 1'b1, midway);
      search("high range, 1 MHz", 1'b1, 1.0e6);
      search("high range, 2 MHz", 1'b1, 2.0e6);
      search("high range, code 255", 1'b1, f255_high);

      // random targets over both ranges
      for (int i = 0; i < 12; i++) begin
        real low, high, target;
        logic hi;
        hi = i % 2;
        low = hi ? 200.0e3 : 20.0e3;
        high = hi ? 2.0e6 : 200.0e3;
        target = low * $exp(($unsigned($random(seed)) % 10000) / 10000.0 * $ln(high / low));
        search($sformatf("random target %0d", i), hi, target);
      end

      // targets outside the range
      search("low range, above code 255", 1'b0, 1.15 * f255_low);
      search("low range, 2.5 times code 255", 1'b0, 2.5 * f255_low);
      search("high range, below code 0", 1'b1, 0.7 * f0_high);

      // silent for the first three windows
      begin_case("silent first three windows");
      set_target(120.0e3);
      gate_open = 1'b0;
      restart(1'b0);
      expect_silent(3, 8'd128);
      gate_open = 1'b1;
      finish_search(1'b0);
      en = 1'b0;

      // silent for three windows in the middle of the search, back in the middle of a window
      begin_case("silent windows during the search");
      set_target(80.0e3);
      restart(1'b0);
      begin
        int         start_reads;
        logic [7:0] code_silent;
        start_reads = window_reads;
        while (window_reads - start_reads < 2) @(negedge clk_ref);
        wait_cycles(2);
        gate_open = 1'b0;
        code_silent = code_dac;
        expect_silent(3, code_silent);
        @(posedge dut.request);
        wait_cycles(900);
        if (code_dac !== code_silent) fail("code moved on silent windows", "");
        gate_open = 1'b1;
        arm(code_dac);
        finish_search(1'b0);
        en = 1'b0;
      end

      // iref at zero, never oscillates
      begin_case("iref at zero");
      set_target(700.0e3);
      gate_open = 1'b0;
      restart(1'b1);
      expect_silent(SILENT_WINDOWS, 8'd128);
      en = 1'b0;
      gate_open = 1'b1;

      // slicer to reference ratios at random phase
      foreach (fixed_ratios[i]) ratio_case(fixed_ratios[i]);
      for (int i = 0; i < 8; i++)
        ratio_case($exp($ln(1.0 / 16.0) + ($unsigned($random(seed)) % 10000) / 10000.0
                        * $ln(24.0 * 16.0)));

      // override
      override_case;

      // en low in the middle of a search, then a new search
      begin_case("en low during the search");
      set_target(60.0e3);
      restart(1'b0);
      begin
        int start_reads;
        start_reads = window_reads;
        while (window_reads - start_reads < 5) @(negedge clk_ref);
      end
      wait_cycles(700);
      en = 1'b0;
      #1;
      if (code_dac !== 8'd128 || done !== 1'b0 || slicer_on !== 1'b0)
        fail("reset by en", $sformatf("code %0d done %b slicer_on %b", code_dac, done, slicer_on));
      set_target(400.0e3);
      wait_cycles(8);
      range_hi = 1'b1;
      @(negedge clk_ref);
      en = 1'b1;
      finish_search(1'b1);
      en = 1'b0;
    end

    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
