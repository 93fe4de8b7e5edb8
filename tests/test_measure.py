import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "python" / "oveq_measure.py"

sys.path.insert(0, str(ROOT / "python"))
import oveq_measure as measure  # noqa: E402


# synthetic benches

def jittered_time(stop, step, seed):
    # adaptive-step stand-in: every step drawn between 0.4 and 1.6 of nominal
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.6, size=int(1.2 * stop / step) + 16)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def write_wave(path, t, **columns):
    names = ["time", *columns]
    data = np.column_stack([t, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            handle.write(" " + "".join(f"{value:.8e}  " for value in row) + "\n")
    return path


def run(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


@pytest.fixture
def command(capsys, monkeypatch):
    # in-process twin of run(), for cases where the interpreter start is not under test
    def invoke(*arguments, signoff_dir=None):
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
        if signoff_dir is not None:
            monkeypatch.setenv("SIGNOFF_DIR", str(signoff_dir))
        capsys.readouterr()
        returncode = measure.main(list(map(str, arguments)))
        captured = capsys.readouterr()
        return subprocess.CompletedProcess(arguments, returncode, captured.out, captured.err)
    return invoke


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"[a-z_]+ = -?[0-9.e+-]+", line) for line in lines), lines
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def assert_fails(result, words):
    assert result.returncode == 1
    assert not any("=" in line for line in result.stdout.splitlines())
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert words in message, message


def tone(frequency, cycles=30, vpp_i=0.040, vpp_q=0.030, lead_deg=90.0,
         harmonics=(), offset=0.0, seed=1):
    period = 1 / frequency
    t = jittered_time(cycles * period, period / 150, seed)
    theta = 2 * math.pi * frequency * t + 0.37
    shape = np.sin(theta)
    for order, level_db, phase in harmonics:
        shape = shape + 10 ** (level_db / 20) * np.sin(order * theta + phase)
    vi = vpp_i / 2 * shape + offset
    vq = vpp_q / 2 * np.sin(theta - math.radians(lead_deg))
    return {"time": t, "vi": vi, "vq": vq}


def true_thd_db(harmonics):
    return 10 * math.log10(sum(10 ** (level_db / 10) for _, level_db, _ in harmonics))


# crossings

def test_crossings_on_rising_edges():
    frequency = 20e3
    t = jittered_time(10 / frequency, 1 / frequency / 100, 2)
    v = 0.02 * np.sin(2 * math.pi * frequency * t + 1.0) + 0.4
    crossings = measure.rising_crossings(t, v, 0.4, 1e-3)
    assert len(crossings) == 10
    phase = (frequency * crossings + 1.0 / (2 * math.pi)) % 1
    assert np.all(np.minimum(phase, 1 - phase) < 1e-3)


# tone

@pytest.mark.parametrize("frequency", [20e3, 2e6])
@pytest.mark.parametrize("harmonics", [
    ((2, -30.0, 0.7), (3, -40.0, 2.1)),
    ((3, -35.0, -1.0), (5, -45.0, 0.3), (9, -50.0, 1.9)),
])
def test_thd_known_harmonics(frequency, harmonics):
    wave = tone(frequency, harmonics=harmonics, offset=2e-3)
    result = measure.measure_tone(wave, 20)
    assert result["thd_db"] == pytest.approx(true_thd_db(harmonics), abs=0.2)


def test_thd_ignores_tenth_harmonic():
    harmonics = ((2, -40.0, 0.0), (10, -20.0, 0.0))
    result = measure.measure_tone(tone(200e3, harmonics=harmonics), 20)
    assert result["thd_db"] == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("lead_deg", [90.0, -60.0, 135.0, -179.0])
def test_phase_known_lead(lead_deg):
    result = measure.measure_tone(tone(200e3, lead_deg=lead_deg), 20)
    assert result["phase_deg"] == pytest.approx(lead_deg, abs=0.1)


def test_phase_wraps_into_half_open_range():
    assert measure.wrap_deg(180.0) == 180.0
    assert measure.wrap_deg(-180.0) == 180.0
    assert measure.wrap_deg(270.0) == -90.0
    assert measure.wrap_deg(-300.0) == 60.0


@pytest.mark.parametrize("frequency", [20e3, 40e3, 2e6])
def test_frequency(frequency):
    wave = tone(frequency)
    for result in (measure.measure_tone(wave, 20), measure.measure_freq(wave, 20)):
        assert result["freq_khz"] == pytest.approx(frequency / 1e3, rel=1e-3)


def test_frequency_factor_of_two_is_caught():
    # a missed or doubled crossing reads 20 kHz or 80 kHz
    result = measure.measure_freq(tone(40e3), 20)
    assert result["freq_khz"] == pytest.approx(40.0, rel=1e-4)


@pytest.mark.parametrize("vpp_i, vpp_q", [(0.040, 0.028), (0.028, 0.040)])
def test_amplitudes_not_swapped(vpp_i, vpp_q):
    result = measure.measure_tone(tone(200e3, vpp_i=vpp_i, vpp_q=vpp_q), 20)
    assert result["vpp_i_mv"] == pytest.approx(1e3 * vpp_i, rel=0.01)
    assert result["vpp_q_mv"] == pytest.approx(1e3 * vpp_q, rel=0.01)


def test_tone_after_startup_offset():
    # a decaying offset at the start must not move the crossing level
    wave = tone(200e3, cycles=40, harmonics=((2, -30.0, 0.0),))
    wave["vi"] = wave["vi"] + 0.05 * np.exp(-wave["time"] * 200e3 / 2)
    result = measure.measure_tone(wave, 20)
    assert result["thd_db"] == pytest.approx(-30.0, abs=0.2)
    assert result["freq_khz"] == pytest.approx(200.0, rel=1e-3)


def test_tone_command_line(tmp_path):
    wave = tone(2e6, vpp_i=0.042, vpp_q=0.037, lead_deg=88.0, harmonics=((3, -36.0, 0.0),))
    write_wave(tmp_path / "wave.txt", wave["time"], vi=wave["vi"], vq=wave["vq"])
    result = figures(run("tone", signoff_dir=tmp_path))
    assert list(result) == ["freq_khz", "thd_db", "vpp_i_mv", "vpp_q_mv", "dc_i_mv", "dc_q_mv",
                            "phase_deg"]
    assert result["freq_khz"] == pytest.approx(2000, rel=1e-3)
    assert result["thd_db"] == pytest.approx(-36.0, abs=0.2)

    # the third harmonic in phase flattens the peaks
    theta = np.linspace(0, 2 * math.pi, 10001)
    shape = np.sin(theta) + 10 ** (-36 / 20) * np.sin(3 * theta)
    assert result["vpp_i_mv"] == pytest.approx(42.0 * np.ptp(shape) / 2, rel=0.01)
    assert result["vpp_q_mv"] == pytest.approx(37.0, rel=0.01)
    assert result["phase_deg"] == pytest.approx(88.0, abs=0.1)


def test_columns_found_by_name(tmp_path, command):
    wave = tone(20e3, vpp_i=0.044, vpp_q=0.031)
    path = write_wave(tmp_path / "other.txt", wave["time"], vq=wave["vq"],
                      vdda=np.full_like(wave["time"], 0.8), vi=wave["vi"])
    result = figures(command("tone", "--cycles", 10, "--file", path))
    assert result["vpp_i_mv"] == pytest.approx(44.0, rel=0.01)
    assert result["vpp_q_mv"] == pytest.approx(31.0, rel=0.01)


def test_freq_command_line(tmp_path, command):
    wave = tone(150e3)
    write_wave(tmp_path / "wave.txt", wave["time"], vi=wave["vi"])
    result = figures(command("freq", "--cycles", 25, signoff_dir=tmp_path))
    assert list(result) == ["freq_khz"]
    assert result["freq_khz"] == pytest.approx(150.0, rel=1e-3)


# start-up

FREQUENCY = 200e3
PERIOD = 1 / FREQUENCY
ENABLE = 7.3e-6


def logistic(amplitude, t90_cycles, tau_cycles):
    # amplitude reaches 90% of final t90_cycles periods after enable
    middle = t90_cycles - tau_cycles * math.log(9)
    return lambda cycles: amplitude / (1 + np.exp(-(cycles - middle) / tau_cycles))


def saturating(amplitude, t90_cycles):
    tau = t90_cycles / math.log(10)
    return lambda cycles: amplitude * (1 - np.exp(-np.maximum(cycles, 0) / tau))


def startup(envelope_i, envelope_q, stop_cycles=85, ripple=lambda cycles: 1.0, seed=3):
    t = jittered_time(ENABLE + stop_cycles * PERIOD, PERIOD / 100, seed)
    cycles = (t - ENABLE) / PERIOD
    on = cycles >= 0
    theta = 2 * math.pi * cycles
    vi = np.where(on, envelope_i(cycles) * ripple(cycles) * np.sin(theta), 0.0)
    vq = np.where(on, envelope_q(cycles) * np.sin(theta - math.pi / 2), 0.0)
    return {"time": t, "vi": vi, "vq": vq}


def expected_cycles(*signals):
    # exact per-cycle peak to peak of the analytic signals, densely sampled
    fine = np.linspace(0, 1, 4001)
    settled = np.ones(80, dtype=bool)
    for signal in signals:
        amplitude = np.array([np.ptp(signal(k + fine)) for k in range(80)])
        final = amplitude[60:80].mean()
        settled &= (amplitude >= 0.9 * final) & (amplitude <= 1.1 * final)
    return int(np.flatnonzero(~settled)[-1]) + 2


@pytest.mark.parametrize("fast, slow", [
    (logistic(0.020, 12, 2.0), logistic(0.016, 20, 3.0)),
    (saturating(0.020, 10), logistic(0.016, 16, 2.5)),
])
@pytest.mark.parametrize("slow_output", ["vq", "vi"])
def test_startup_cycles(fast, slow, slow_output):
    envelope_i, envelope_q = (fast, slow) if slow_output == "vq" else (slow, fast)
    wave = startup(envelope_i, envelope_q)
    expected = expected_cycles(lambda c: envelope_i(c) * np.sin(2 * math.pi * c),
                               lambda c: envelope_q(c) * np.sin(2 * math.pi * c - math.pi / 2))
    result = measure.measure_startup(wave, ENABLE, 60, 80)
    assert result["cycles"] == pytest.approx(expected, abs=0.5)
    assert result["freq_khz"] == pytest.approx(FREQUENCY / 1e3, rel=1e-3)
    assert result["vpp_i_mv"] == pytest.approx(2e3 * envelope_i(70.0), rel=0.01)
    assert result["vpp_q_mv"] == pytest.approx(2e3 * envelope_q(70.0), rel=0.01)


@pytest.mark.parametrize("envelope, cycles", [
    (logistic(0.020, 12, 2.0), 13),
    (saturating(0.020, 10), 11),
])
def test_startup_cycles_analytic_value(envelope, cycles):
    # a cycle's peak to peak follows the envelope near mid-cycle. An envelope
    # at 90% after 12.0 periods settles in cycle 12, which ends 13 periods
    # after enable.
    result = measure.measure_startup(startup(envelope, envelope), ENABLE, 60, 80)
    assert result["cycles"] == pytest.approx(cycles, abs=0.5)


@pytest.mark.parametrize("ripple_pct", [5.0, 0.0])
def test_envelope_ripple(ripple_pct):
    def ripple(cycles):
        return 1 + ripple_pct / 200 * np.sin(2 * math.pi * cycles / 20 + 0.4)

    envelope = logistic(0.020, 8, 1.5)
    result = measure.measure_startup(startup(envelope, envelope, ripple=ripple), ENABLE, 60, 80)
    assert result["envelope_pp_pct"] == pytest.approx(ripple_pct, abs=0.5)


def overshoot(amplitude, peak, tau_cycles):
    # starts at peak times the final amplitude and decays onto it
    return lambda cycles: amplitude * (1 + (peak - 1) * np.exp(-np.maximum(cycles, 0) / tau_cycles))


@pytest.mark.parametrize("envelope_i, envelope_q, cycles", [
    # from above: a cycle's peak to peak follows the envelope at mid-cycle, which is
    # 1.119 of final in cycle 8 and 1.093 in cycle 9, so it settles at the end of cycle 9
    (overshoot(0.020, 2.0, 4.0), overshoot(0.020, 2.0, 4.0), 10),
    (overshoot(0.020, 1.5, 6.0), logistic(0.018, 8, 1.5), 11),
    # from below on one output and from above on the other, in both orders
    (logistic(0.020, 14, 2.0), overshoot(0.018, 1.8, 3.0), 15),
    (overshoot(0.018, 1.8, 3.0), logistic(0.020, 14, 2.0), 15),
])
def test_startup_two_sided_band(envelope_i, envelope_q, cycles):
    wave = startup(envelope_i, envelope_q)
    expected = expected_cycles(lambda c: envelope_i(c) * np.sin(2 * math.pi * c),
                               lambda c: envelope_q(c) * np.sin(2 * math.pi * c - math.pi / 2))
    result = measure.measure_startup(wave, ENABLE, 60, 80)
    assert expected == cycles
    assert result["cycles"] == pytest.approx(cycles, abs=0.5)


def test_startup_above_band_is_not_settled():
    # an envelope held at 1.15 of its final value until cycle 30 has not settled before it
    def envelope(cycles):
        return 0.020 * np.where(cycles < 30, 1.15, 1.0)

    result = measure.measure_startup(startup(envelope, envelope), ENABLE, 60, 80)
    assert result["cycles"] == pytest.approx(31, abs=0.5)


def test_startup_limit_cycle_gives_no_count(capsys):
    # a 30 % beat never stays inside the band: the amplitudes are still measured
    def ripple(cycles):
        return 1 + 0.15 * np.sin(2 * math.pi * cycles / 7)

    envelope = logistic(0.020, 8, 1.5)
    result = measure.measure_startup(startup(envelope, envelope, ripple=ripple), ENABLE, 60, 80)
    assert "cycles" not in result
    assert result["envelope_pp_pct"] > 25
    assert result["vpp_i_mv"] == pytest.approx(40.0, rel=0.05)
    assert "no cycle count" in capsys.readouterr().err


def test_startup_command_line(tmp_path):
    wave = startup(logistic(0.021, 12, 2.0), logistic(0.019, 20, 3.0))
    write_wave(tmp_path / "wave.txt", wave["time"], vi=wave["vi"], vq=wave["vq"])
    result = figures(run("startup", "--enable", ENABLE, signoff_dir=tmp_path))
    assert set(result) == {"freq_khz", "cycles", "vpp_i_mv", "vpp_q_mv", "envelope_pp_pct",
                           "envelope_min_pct"}
    assert result["vpp_i_mv"] == pytest.approx(42.0, rel=0.01)
    assert result["vpp_q_mv"] == pytest.approx(38.0, rel=0.01)


def ring_and_regrow(amplitude, start, decay_cycles, t90_cycles):
    # rings out of the hold offset at start times the final amplitude, dies away, and grows
    # back to reach 90 % of final t90_cycles periods after enable
    regrow = logistic(amplitude, t90_cycles, 1.5)
    return lambda cycles: amplitude * start * np.exp(-np.maximum(cycles, 0) / decay_cycles) \
        + regrow(cycles)


def expected_envelope_min(*signals):
    # smallest exact per-cycle share of final on either output, up to the first cycle in which
    # both reach 90 %
    fine = np.linspace(0, 1, 4001)
    shares = []
    for signal in signals:
        amplitude = np.array([np.ptp(signal(k + fine)) for k in range(80)])
        shares.append(amplitude / amplitude[60:80].mean())
    share = np.minimum(*shares)
    until = np.flatnonzero(share >= 0.9)[0] + 1
    return 100 * share[:until].min()


@pytest.mark.parametrize("dying", ["vi", "vq"])
def test_startup_envelope_min_of_a_dying_start(dying):
    # one output dies to about 2e-4 of final near cycle 9 before it grows back, the other
    # grows steadily, in both orders
    falling = ring_and_regrow(0.020, 0.5, 1.0, 25)
    rising = logistic(0.018, 20, 3.0)
    envelope_i, envelope_q = (falling, rising) if dying == "vi" else (rising, falling)
    expected = expected_envelope_min(lambda c: envelope_i(c) * np.sin(2 * math.pi * c),
                                     lambda c: envelope_q(c) * np.sin(2 * math.pi * c - math.pi / 2))
    result = measure.measure_startup(startup(envelope_i, envelope_q), ENABLE, 60, 80)
    assert 0.01 < expected < 0.05
    assert result["envelope_min_pct"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("start, floor_pct", [(0.6, 36.2), (0.3, 25.0)])
def test_startup_envelope_min_of_a_ring_out(start, floor_pct):
    # rings out at start times final and sags before the loop brings it up, with the floor in
    # the cycles where the ring-out has decayed and the regrowth has not yet come
    sag = ring_and_regrow(0.020, start, 2.0, 8)
    expected = expected_envelope_min(lambda c: sag(c) * np.sin(2 * math.pi * c),
                                     lambda c: sag(c) * np.sin(2 * math.pi * c - math.pi / 2))
    result = measure.measure_startup(startup(sag, sag), ENABLE, 60, 80)
    assert expected == pytest.approx(floor_pct, abs=0.5)
    assert result["envelope_min_pct"] == pytest.approx(expected, rel=0.02)


def test_startup_envelope_min_of_a_clean_start():
    # grows from zero at enable and never sags: the floor is the first cycle, which spans the
    # envelope from 0 to 0.44 of final and so reads 25.4 %
    envelope = saturating(0.020, 4)
    expected = expected_envelope_min(lambda c: envelope(c) * np.sin(2 * math.pi * c),
                                     lambda c: envelope(c) * np.sin(2 * math.pi * c - math.pi / 2))
    result = measure.measure_startup(startup(envelope, envelope), ENABLE, 60, 80)
    assert expected == pytest.approx(25.4, abs=0.5)
    assert result["envelope_min_pct"] == pytest.approx(expected, rel=0.02)


# failures

@pytest.mark.parametrize("noise", [0.0, 1e-9])
def test_dead_oscillator_is_measured(tmp_path, command, noise):
    # a flat record is a valid measurement: peak to peak near zero, and no frequency
    t = jittered_time(100 * PERIOD, PERIOD / 100, 5)
    rng = np.random.default_rng(6)
    write_wave(tmp_path / "wave.txt", t,
               vi=0.4 + noise * rng.standard_normal(len(t)),
               vq=-0.01 + noise * rng.standard_normal(len(t)))
    for arguments in (("startup", "--enable", ENABLE), ("tone",), ("freq",)):
        result = command(*arguments, signoff_dir=tmp_path)
        values = figures(result)
        assert "does not oscillate" in result.stderr
        assert values["vpp_i_mv"] < 1e-5
        assert not {"freq_khz", "thd_db", "phase_deg", "cycles", "envelope_min_pct"} & set(values)
        if arguments[0] != "freq":
            assert values["vpp_q_mv"] < 1e-5


def test_dying_oscillator_is_measured(tmp_path, command):
    # rings down from enable: the second half of the record holds what is left of it
    def decaying(cycles):
        return 0.020 * np.exp(-cycles / 3)

    wave = startup(decaying, decaying, stop_cycles=100)
    write_wave(tmp_path / "wave.txt", wave["time"], vi=wave["vi"], vq=wave["vq"])
    for arguments in (("startup", "--enable", ENABLE), ("tone",)):
        values = figures(command(*arguments, signoff_dir=tmp_path))
        assert values["vpp_i_mv"] < 1e-3
        assert values["vpp_q_mv"] < 1e-3
        assert "cycles" not in values and "thd_db" not in values


def test_final_window_past_end_fails(tmp_path, command):
    envelope = logistic(0.020, 12, 2.0)
    wave = startup(envelope, envelope, stop_cycles=78)
    write_wave(tmp_path / "wave.txt", wave["time"], vi=wave["vi"], vq=wave["vq"])
    assert_fails(command("startup", "--enable", ENABLE, signoff_dir=tmp_path), "past the end")


def test_too_few_cycles_fails(tmp_path, command):
    wave = tone(20e3, cycles=12)
    write_wave(tmp_path / "wave.txt", wave["time"], vi=wave["vi"], vq=wave["vq"])
    assert_fails(command("tone", "--cycles", 20, signoff_dir=tmp_path), "20 needed")


def test_dead_quadrature_output_gives_no_phase(tmp_path, command):
    wave = tone(200e3, vpp_q=0.0)
    write_wave(tmp_path / "wave.txt", wave["time"], vi=wave["vi"], vq=wave["vq"])
    result = command("tone", signoff_dir=tmp_path)
    values = figures(result)
    assert "phase_deg" not in values
    assert values["vpp_q_mv"] == 0
    assert values["vpp_i_mv"] == pytest.approx(40.0, rel=0.01)
    assert "no phase" in result.stderr


@pytest.mark.parametrize("record", ["vi", "vq"])
def test_tone_still_settling_fails(record):
    # an envelope that falls by a tenth over the window is not a settled tone
    wave = tone(200e3, cycles=30)
    wave[record] = wave[record] * np.exp(-wave["time"] * 200e3 / 200)
    with pytest.raises(measure.MeasureError, match=f"^{record}: .* has not settled"):
        measure.measure_tone(wave, 20)


@pytest.mark.parametrize("decaying", ["vq", "vi"])
def test_tone_settling_read_on_each_record(decaying):
    # one record halves over the last 20 cycles while the other holds still. A cycle's peak to
    # peak follows the envelope at mid-cycle, from 2 ** -0.025 down to 2 ** -0.975.
    wave = tone(200e3, cycles=30)
    cycles = wave["time"] * 200e3
    wave[decaying] = wave[decaying] * 2 ** (-np.maximum(cycles - 10, 0) / 20)
    envelope = 2 ** (-(np.arange(20) + 0.5) / 20)
    expected = 100 * np.ptp(envelope) / envelope.mean()
    with pytest.raises(measure.MeasureError, match=f"^{decaying}: .* has not settled") as error:
        measure.measure_tone(wave, 20)
    spread = float(re.search(r"spreads ([0-9.]+)%", str(error.value)).group(1))
    assert spread == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("record", ["vi", "vq"])
def test_tone_settling_band_edge(record):
    # 3 % of droop over the window passes, 7 % fails
    for droop, settles in ((0.03, True), (0.07, False)):
        wave = tone(200e3, cycles=30)
        wave[record] = wave[record] * (1 - droop * wave["time"] * 200e3 / 20)
        if settles:
            measure.measure_tone(wave, 20)
        else:
            with pytest.raises(measure.MeasureError, match=f"^{record}: .* has not settled"):
                measure.measure_tone(wave, 20)


@pytest.mark.parametrize("dc_i, dc_q", [(0.003, -0.012), (-0.012, 0.003)])
def test_dc_offsets_known(dc_i, dc_q):
    wave = tone(200e3)
    wave["vi"] = wave["vi"] + dc_i
    wave["vq"] = wave["vq"] + dc_q
    result = measure.measure_tone(wave, 20)
    assert result["dc_i_mv"] == pytest.approx(1e3 * dc_i, abs=0.02)
    assert result["dc_q_mv"] == pytest.approx(1e3 * dc_q, abs=0.02)
    assert result["vpp_i_mv"] == pytest.approx(40.0, rel=0.01)


def test_result_not_finite_fails(tmp_path, command, monkeypatch):
    wave = tone(200e3)
    write_wave(tmp_path / "wave.txt", wave["time"], vi=wave["vi"], vq=wave["vq"])
    monkeypatch.setattr(measure, "thd_db", lambda x, cycles: -math.inf)
    assert_fails(command("tone", signoff_dir=tmp_path), "thd_db is not finite")


def test_coarse_time_step_fails():
    period = 1 / 20e3
    t = jittered_time(30 * period, period / 10, 7)
    wave = {"time": t, "vi": np.sin(2 * math.pi * 20e3 * t), "vq": np.cos(2 * math.pi * 20e3 * t)}
    with pytest.raises(measure.MeasureError, match="samples"):
        measure.measure_tone(wave, 20)


def test_missing_file_fails(tmp_path, command):
    assert_fails(run("tone", signoff_dir=tmp_path), "not found")
    assert_fails(command("tone", "--file", tmp_path / "nowhere.txt"), "not found")


def test_no_signoff_dir_fails(command):
    assert_fails(command("tone"), "SIGNOFF_DIR")


@pytest.mark.parametrize("case, words", [
    ("empty_wave.txt", "empty"),
    ("garbled_wave.txt", "garbled_wave.txt:5: garbled row"),
    ("missing_vq_wave.txt", "no column 'vq'"),
])
def test_bad_file_fails(case, words):
    assert_fails(run("tone", "--file", CASES / case), words)


@pytest.mark.parametrize("case, words", [
    ("short_row_wave.txt", "short_row_wave.txt:5: garbled row"),
    ("time_backwards_wave.txt", "time_backwards_wave.txt:5: time does not increase"),
])
def test_bad_rows_fail(command, case, words):
    assert_fails(command("tone", "--file", CASES / case), words)


def test_missing_vq_fails_only_where_needed(command):
    assert_fails(command("startup", "--enable", 0, "--file", CASES / "missing_vq_wave.txt"),
                 "no column 'vq'")
    # freq reads vi alone; this file holds no cycle, so only its amplitude is given
    values = figures(command("freq", "--file", CASES / "missing_vq_wave.txt"))
    assert list(values) == ["vpp_i_mv"]


def test_bad_options_fail(command):
    assert_fails(command("startup", "--file", CASES / "garbled_wave.txt"), "--enable")
    assert_fails(command("tone", "--cycles", "many"), "invalid int")
    assert_fails(command("startup", "--enable", 0, "--final-from", 80, "--final-to", 60),
                 "--final-from")
