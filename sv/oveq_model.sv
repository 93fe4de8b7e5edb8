`timescale 1ns / 1ps

module oveq_model (
  input  logic       en,
  input  logic       range_hi,
  input  logic [7:0] code,
  input  logic       slicer_on,
  output real        vi_mv,
  output real        vq_mv,
  output real        envelope_mvpp,
  output logic       slicer_clk
);

  // The figures below are defaults for runs without plusargs. The model bench passes every one
  // of them, the slicer threshold included, as fitted to the transistor runs at its corner.

  // frequency law per range: f = F x g(c x) / g(c), x = (base + code) / (base + 255)
  real f_full_low = 290.0e3;
  real c_low = 0.05;
  real f_full_high = 2.9e6;
  real c_high = 0.05;
  real base_low = 10.0;
  real base_high = 10.0;

  // envelope from enable: amp (1 - (1 - start_fraction) exp(-n / tau_cycles)) after n cycles
  real amp_mvpp = 40.0;
  real start_fraction = 0.3;
  real tau_cycles = 4.0;

  // slicer edges begin wake_s after its enable, and only once the envelope of vi reaches
  // slicer_min_mvpp
  real wake_s = 2.0e-6;
  real slicer_min_mvpp = 5.0;

  initial begin
    void'($value$plusargs("f_full_low=%f", f_full_low));
    void'($value$plusargs("c_low=%f", c_low));
    void'($value$plusargs("f_full_high=%f", f_full_high));
    void'($value$plusargs("c_high=%f", c_high));
    void'($value$plusargs("base_low=%f", base_low));
    void'($value$plusargs("base_high=%f", base_high));
    void'($value$plusargs("amp_mvpp=%f", amp_mvpp));
    void'($value$plusargs("start_fraction=%f", start_fraction));
    void'($value$plusargs("tau_cycles=%f", tau_cycles));
    void'($value$plusargs("wake_s=%f", wake_s));
    void'($value$plusargs("slicer_min_mvpp=%f", slicer_min_mvpp));
  end

  function automatic real g(input real i);
    return 2.0 / (1.0 + $sqrt(1.0 + 4.0 * i));
  endfunction

  function automatic real frequency(input logic high, input logic [7:0] value);
    real x, f_full, c, base;
    f_full = high ? f_full_high : f_full_low;
    c = high ? c_high : c_low;
    base = high ? base_high : base_low;
    x = (base + value) / (base + 255.0);
    return f_full * x * g(c * x) / g(c);
  endfunction

  // oscillator
  // the phase advances in sixteenths of a cycle at the frequency of the present code, so a
  // code change acts within one step; each step is timed from the ideal time of the last
  // one, so the 1 ps rounding of the delays does not build up
  localparam int STEPS = 16;
  localparam real TWO_PI = 6.283185307179586;

  real    freq_hz;
  real    cycles;
  real    step_due_ns;
  integer phase_step;

  always begin
    freq_hz = 0.0;
    cycles = 0.0;
    phase_step = 0;
    envelope_mvpp = 0.0;
    vi_mv = 0.0;
    vq_mv = 0.0;
    wait (en === 1'b1);
    step_due_ns = $realtime;

    while (en === 1'b1) begin
      freq_hz = frequency(range_hi, code);
      step_due_ns = step_due_ns + 1.0e9 / (freq_hz * STEPS);
      #(step_due_ns - $realtime);
      if (en === 1'b1) begin
        phase_step = (phase_step + 1) % STEPS;
        cycles = cycles + 1.0 / STEPS;
        envelope_mvpp = amp_mvpp * (1.0 - (1.0 - start_fraction) * $exp(-cycles / tau_cycles));
        vi_mv = 0.5 * envelope_mvpp * $sin(TWO_PI * phase_step / STEPS);
        vq_mv = 0.5 * envelope_mvpp * $sin(TWO_PI * phase_step / STEPS - TWO_PI / 4.0);
      end
    end
  end

  // slicer, high over the positive half of the in-phase output once awake
  logic awake;

  always begin
    awake = 1'b0;
    wait (en === 1'b1 && slicer_on === 1'b1);
    #(wake_s * 1.0e9);
    if (en === 1'b1 && slicer_on === 1'b1) begin
      awake = 1'b1;
      wait (en !== 1'b1 || slicer_on !== 1'b1);
    end
  end

  always_comb
    slicer_clk = awake && envelope_mvpp >= slicer_min_mvpp && phase_step < STEPS / 2;

endmodule
