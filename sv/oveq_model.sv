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

  // frequency law per range, f = F x g(c x) / g(c) with x = (base + code) / (base + 255)
  real f_full_low = 290.0e3;
  real c_low = 0.05;
  real f_full_high = 2.9e6;
  real c_high = 0.05;
  real base_units = 10.0;

  // amplitude and start-up envelope from enable
  real amp_mvpp = 40.0;
  real start_fraction = 0.3;
  real tau_cycles = 4.0;

  // slicer wake-up from its enable, and the least amplitude that it follows
  real wake_s = 2.0e-6;
  real slicer_min_mvpp = 5.0;

  initial begin
    void'($value$plusargs("f_full_low=%f", f_full_low));
    void'($value$plusargs("c_low=%f", c_low));
    void'($value$plusargs("f_full_high=%f", f_full_high));
    void'($value$plusargs("c_high=%f", c_high));
    void'($value$plusargs("base_units=%f", base_units));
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
    real x, full, c;
    x = (base_units + value) / (base_units + 255.0);
    full = high ? f_full_high : f_full_low;
    c = high ? c_high : c_low;
    return full * x * g(c * x) / g(c);
  endfunction

  // oscillator, advanced in sixteenths of a period so that a code change acts at once
  localparam int STEPS = 16;
  real    freq_hz;
  real    time_enable_s;
  real    envelope;
  integer phase_step;
  logic   running;

  assign freq_hz = frequency(range_hi, code);

  always @(posedge en) time_enable_s = $realtime * 1.0e-9;

  always begin
    if (!en) begin
      running = 1'b0;
      phase_step = 0;
      envelope = 0.0;
      vi_mv = 0.0;
      vq_mv = 0.0;
      @(posedge en);
    end
    running = 1'b1;
    #(1.0e9 / (freq_hz * STEPS));
    if (en) begin
      phase_step = (phase_step + 1) % STEPS;
      envelope = amp_mvpp * (1.0 - (1.0 - start_fraction)
                 * $exp(-($realtime * 1.0e-9 - time_enable_s) * freq_hz / tau_cycles));
      vi_mv = 0.5 * envelope * $sin(6.283185307 * phase_step / STEPS);
      vq_mv = 0.5 * envelope * $sin(6.283185307 * phase_step / STEPS - 1.570796327);
    end
  end

  assign envelope_mvpp = envelope;

  // slicer, a clock high over the positive half of the in-phase output once awake
  real  time_slicer_on_s;
  logic awake;

  always @(posedge slicer_on) time_slicer_on_s = $realtime * 1.0e-9;

  always begin
    awake = 1'b0;
    wait (en && slicer_on);
    #(wake_s * 1.0e9);
    if (en && slicer_on) begin
      awake = 1'b1;
      wait (!(en && slicer_on));
    end
  end

  always @(phase_step, awake, envelope)
    slicer_clk = awake && envelope >= slicer_min_mvpp && phase_step < STEPS / 2;

endmodule
