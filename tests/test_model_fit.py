import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "python"))
import oveq_model_fit as fit  # noqa: E402
from oveq_measure import MeasureError  # noqa: E402

# the law behind tests/cases/model_record_exact.txt
EXACT = {0: (290e3, 0.3, 10.0), 1: (2.85e6, 0.35, 10.0)}

FIT_CODES = [0, 64, 255]
CHECK_CODES = [15, 85, 170]


def law_rows(laws, codes):
    return [(range_hi, code, float(fit.law(code, full, c, base)))
            for range_hi, (full, c, base) in laws.items() for code in codes]


# frequency law

def test_law_at_code_255_is_full_scale():
    assert fit.law(255, 290e3, 0.3) == pytest.approx(290e3, rel=1e-12)


def test_law_compresses_towards_full_scale():
    # f / (base + code) falls as the inversion coefficient rises
    codes = np.array([0, 64, 255])
    per_unit = fit.law(codes, 290e3, 0.5) / (10 + codes)
    assert np.all(np.diff(per_unit) < 0)
    assert per_unit[0] / per_unit[-1] == pytest.approx(fit.g(0.5 * 10 / 265) / fit.g(0.5), rel=1e-12)


@pytest.mark.parametrize("full, c, base", [(290e3, 0.3, 10.0), (2.85e6, 0.0, 11.0), (14e3, 2.5, 10.0),
                                           (600e3, 0.02, 8.5), (290e3, 0.5, 12.0)])
def test_fit_recovers_exact_law(full, c, base):
    codes = [0, 64, 255]
    fitted_full, fitted_c, fitted_base = fit.fit_law(codes, fit.law(np.array(codes), full, c, base))
    assert fitted_full == pytest.approx(full, rel=1e-5)
    assert fitted_c == pytest.approx(c, rel=2e-3, abs=2e-4)
    assert fitted_base == pytest.approx(base, rel=2e-3)
    checks = fit.law(np.array([15, 85, 170]), fitted_full, fitted_c, fitted_base)
    assert checks == pytest.approx(fit.law(np.array([15, 85, 170]), full, c, base), rel=1e-5)


def test_fit_with_a_given_base_keeps_it():
    codes = np.array([0, 64, 255])
    full, c, base = fit.fit_law(codes, fit.law(codes, 290e3, 0.3, 10.0), base=10.0)
    assert (full, c, base) == pytest.approx((290e3, 0.3, 10.0), rel=1e-4)


def test_base_fit_refuses_two_codes():
    with pytest.raises(MeasureError, match="three codes"):
        fit.fit_law([0, 255], [14e3, 290e3])


def test_fit_follows_a_factor_of_two():
    codes = np.array([0, 64, 255])
    freqs = fit.law(codes, 290e3, 0.3)
    full, c, base = fit.fit_law(codes, freqs)
    doubled_full, doubled_c, doubled_base = fit.fit_law(codes, 2 * freqs)
    assert doubled_base == pytest.approx(base, rel=1e-4)
    assert doubled_full == pytest.approx(2 * full, rel=1e-6)
    assert doubled_c == pytest.approx(c, rel=1e-4)


def test_fit_refuses_one_code():
    with pytest.raises(MeasureError, match="two codes"):
        fit.fit_law([64, 64], [9e4, 9e4])


def test_fit_refuses_non_positive_frequency():
    with pytest.raises(MeasureError, match="positive"):
        fit.fit_law([0, 64, 255], [13e3, 0.0, 290e3])


# record

def test_exact_record_fits_and_checks():
    rows = fit.read_record(CASES / "model_record_exact.txt")
    fitted = fit.fit_ranges(rows, [0, 64, 255])
    for range_hi, (full, c, base) in EXACT.items():
        assert fitted[range_hi][0] == pytest.approx(full, rel=1e-5)
        assert fitted[range_hi][1] == pytest.approx(c, rel=2e-3)
        assert fitted[range_hi][2] == pytest.approx(base, rel=2e-3)
    checks, worst = fit.check_errors(rows, fitted, [15, 85, 170])
    assert len(checks) == 6
    assert worst < 1e-4


def test_record_round_trip(tmp_path):
    rows = law_rows(EXACT, [0, 64, 255])
    fit.write_record(tmp_path / "record.txt", rows)
    read = fit.read_record(tmp_path / "record.txt")
    assert [row[:2] for row in read] == [row[:2] for row in rows]
    assert [row[2] for row in read] == pytest.approx([row[2] for row in rows], rel=1e-8)


@pytest.mark.parametrize("name, words", [
    ("model_record_missing.txt", "not found"),
    ("model_record_empty.txt", "empty"),
    ("model_record_garbled.txt", "not a number"),
    ("model_record_short_row.txt", "2 fields"),
    ("model_record_no_header.txt", "first line"),
])
def test_bad_record_fails(name, words):
    with pytest.raises(MeasureError, match=words):
        fit.read_record(CASES / name)


def test_record_with_header_only_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("range_hi code freq_hz\n")
    with pytest.raises(MeasureError, match="no rows"):
        fit.read_record(path)


def test_record_refuses_a_repeated_code(tmp_path):
    path = tmp_path / "record.txt"
    fit.write_record(path, [(0, 64, 9e4), (0, 64, 9.1e4)])
    with pytest.raises(MeasureError, match="twice"):
        fit.read_record(path)


def test_missing_fitting_code_fails():
    rows = law_rows(EXACT, [0, 255])
    with pytest.raises(MeasureError, match="code 64"):
        fit.fit_ranges(rows, [0, 64, 255])


# worst of the checks and of the search

@pytest.mark.parametrize("worse_range", [0, 1])
def test_check_takes_the_worst_in_either_range(worse_range):
    rows = law_rows(EXACT, [15, 85, 170])
    rows = [(r, code, freq * (1.04 if (r, code) == (worse_range, 85) else
                              1.01 if (r, code) == (1 - worse_range, 15) else 1.0))
            for r, code, freq in rows]
    _, worst = fit.check_errors(rows, EXACT, [15, 85, 170])
    assert worst == pytest.approx(100 * (1 - 1 / 1.04), rel=1e-9)


def test_check_error_is_relative_to_the_transistors():
    rows = [(0, 128, 0.5 * float(fit.law(128, *EXACT[0]))),
            (1, 128, float(fit.law(128, *EXACT[1])))]
    _, worst = fit.check_errors(rows, EXACT, [128])
    assert worst == pytest.approx(100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_worst_result(order):
    results = [(0, 20e3, 5, 20.6e3, 23000), (1, 2e6, 166, 1.99e6, 23000)][::order]
    errors, worst = fit.search_errors(results)
    assert worst == pytest.approx(3.0)
    assert sorted(errors) == pytest.approx([0.5, 3.0])


def test_search_without_results_fails():
    with pytest.raises(MeasureError):
        fit.search_errors([])


@pytest.mark.parametrize("near", [20e3, 100e3, 200e3])
def test_midway_target_between_two_codes(near):
    target, code = fit.midway_target(*EXACT[0], near)
    low, high = fit.law(np.array([code, code + 1]), *EXACT[0])
    assert low <= near < high
    assert target == pytest.approx((low + high) / 2, rel=1e-12)


def test_midway_target_outside_the_codes_fails():
    with pytest.raises(MeasureError, match="outside"):
        fit.midway_target(*EXACT[0], 1e6)


# start-up envelope

def startup_wave(freq, start, tau, amp=0.032, enable=2e-6, cycles=90, points=150):
    period = 1 / freq
    t = np.linspace(0, enable + cycles * period, int((enable / period + cycles) * points))
    n = np.clip((t - enable) / period, 0, None)
    envelope = amp * (1 - (1 - start) * np.exp(-n / tau))
    vi = np.where(t >= enable, envelope / 2 * np.sin(2 * math.pi * n), 0.0)
    return {"time": t, "vi": vi}


@pytest.mark.parametrize("start, tau", [(0.3, 4.0), (0.3, 2.0), (0.6, 8.0)])
def test_envelope_recovers_start_and_tau(start, tau):
    result = fit.measure_envelope(startup_wave(160e3, start, tau), 2e-6, 60, 80)
    assert result["amp_mvpp"] == pytest.approx(32.0, rel=1e-3)
    assert result["freq_hz"] == pytest.approx(160e3, rel=1e-4)
    assert result["start_fraction"] == pytest.approx(start, abs=0.03)
    assert result["tau_cycles"] == pytest.approx(tau, rel=0.05)


def test_envelope_start_stays_in_bounds_with_overshoot():
    cycles = np.arange(60) + 0.5
    shortfall = np.where(cycles < 1, 0.22, -0.05 * np.exp(-(cycles - 1) / 3))
    start, tau = fit.fit_envelope(cycles, shortfall)
    assert 0.0 <= start <= 1.0
    assert 1 - (1 - start) * math.exp(-0.5 / tau) == pytest.approx(0.78, abs=0.02)


def test_envelope_of_a_dead_output_fails():
    wave = startup_wave(160e3, 0.3, 4.0)
    wave["vi"] = 1e-9 * np.sin(2 * math.pi * 160e3 * wave["time"])
    with pytest.raises(MeasureError):
        fit.measure_envelope(wave, 2e-6, 60, 80)


# real-number model in icarus

def run_model(tmp_path, *plusargs, **settings):
    binary = tmp_path / "model_tb.vvp"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "sv" / "oveq_model.sv"),
                        str(ROOT / "tests" / "model_tb.sv")], check=True, capture_output=True)
    arguments = [f"+{name}={value}" for name, value in settings.items()] + list(plusargs)
    result = subprocess.run(["vvp", "-N", str(binary), *arguments], capture_output=True, text=True,
                            check=True)
    events = {"edge": [], "envelope": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "edge":
            events["edge"].append(float(fields[1]) * 1e-9)
            events["envelope"].append(float(fields[2]))
        elif fields and fields[0] in ("enable", "slicer_on", "change"):
            events[fields[0]] = float(fields[1]) * 1e-9
    events["edge"] = np.array(events["edge"])
    return events


FITTED = ["+f_full_low=301e3", "+c_low=0.41", "+f_full_high=2.77e6", "+c_high=0.27",
          "+base_low=10", "+base_high=10", "+wake_s=1.5e-6", "+amp_mvpp=31", "+start_fraction=0.4",
          "+tau_cycles=3"]


@pytest.mark.parametrize("range_hi, code, full, c", [
    (0, 0, 301e3, 0.41), (0, 255, 301e3, 0.41), (1, 0, 2.77e6, 0.27), (1, 137, 2.77e6, 0.27)])
def test_model_runs_the_law(tmp_path, range_hi, code, full, c):
    freq = float(fit.law(code, full, c))
    events = run_model(tmp_path, *FITTED, range_hi=range_hi, code=code, code_after=code,
                       slicer_ns=0, change_ns=1e9, stop_ns=1e3 + 1e9 * 45 / freq)
    edges = events["edge"]
    assert len(edges) >= 40
    measured = (len(edges) - 2) / (edges[-1] - edges[1])
    assert measured == pytest.approx(freq, rel=1e-5)


def test_model_defaults(tmp_path):
    freq = float(fit.law(128, 290e3, 0.05))
    events = run_model(tmp_path, range_hi=0, code=128, code_after=128, slicer_ns=0, change_ns=1e9,
                       stop_ns=1e3 + 1e9 * 25 / freq)
    edges = events["edge"]
    assert (len(edges) - 2) / (edges[-1] - edges[1]) == pytest.approx(freq, rel=1e-5)


def test_model_code_change_acts_at_once(tmp_path):
    before, after = (float(fit.law(code, 2.77e6, 0.27)) for code in (40, 200))
    change_ns = 1e3 + 1e9 * 20.3 / before
    events = run_model(tmp_path, *FITTED, range_hi=1, code=40, code_after=200, slicer_ns=0,
                       change_ns=change_ns, stop_ns=change_ns + 1e9 * 30 / after)
    edges = events["edge"]
    later = edges[edges > events["change"]]
    assert later[0] - events["change"] < 1.5 / before
    assert (len(later) - 2) / (later[-1] - later[1]) == pytest.approx(after, rel=1e-5)


def test_model_slicer_waits_for_wake_up(tmp_path):
    freq = float(fit.law(255, 2.77e6, 0.27))
    events = run_model(tmp_path, *FITTED, range_hi=1, code=255, code_after=255, slicer_ns=500,
                       change_ns=1e9, stop_ns=1e4)
    first = events["edge"][0] - events["slicer_on"]
    assert 1.5e-6 <= first < 1.5e-6 + 1 / freq


def test_model_envelope(tmp_path):
    freq = float(fit.law(64, 301e3, 0.41))
    events = run_model(tmp_path, *FITTED, range_hi=0, code=64, code_after=64, slicer_ns=0,
                       change_ns=1e9, stop_ns=1e3 + 1e9 * 12 / freq)
    # the phase moves in sixteenths of a cycle, and an edge may come at the wake-up itself
    assert len(events["edge"]) >= 10
    for edge, envelope in zip(events["edge"], events["envelope"]):
        cycles = round((edge - events["enable"]) * freq * 16) / 16
        assert envelope == pytest.approx(31 * (1 - 0.6 * math.exp(-cycles / 3)), rel=1e-6)


def test_check_codes_set_every_dac_bit():
    assert np.bitwise_or.reduce(CHECK_CODES) == fit.FULL_CODE


# a DAC bit with no units moves a check code off the law fitted through the fitting codes
@pytest.mark.parametrize("bit", range(8))
def test_open_dac_bit_misses_a_check_code(bit):
    def faulty(codes):
        codes = np.asarray(codes)
        return fit.law(codes - (codes & (1 << bit)), *EXACT[0])

    fitted = fit.fit_law(FIT_CODES, faulty(FIT_CODES))
    rows = [(range_hi, code, float(faulty([code])[0]))
            for range_hi in fit.RANGES for code in CHECK_CODES]
    _, worst = fit.check_errors(rows, {0: fitted, 1: fitted}, CHECK_CODES)
    assert worst > 3.0


# model output after done

def stepped_record(freq, cycles, start=3.7e-3, amplitude=0.04, steps=16):
    k = np.arange(int(cycles * steps))
    return {"time": start + k / (steps * freq),
            "vi": amplitude / 2 * np.sin(2 * math.pi * (k % steps) / steps)}


@pytest.mark.parametrize("freq", [19.6e3, 600e3, 2.93e6])
def test_output_frequency_of_a_stepped_sine(freq):
    assert fit.output_frequency(stepped_record(freq, 40)) == pytest.approx(freq, rel=1e-9)


def test_output_frequency_follows_a_factor_of_two():
    single = fit.output_frequency(stepped_record(150e3, 64))
    double = fit.output_frequency(stepped_record(300e3, 64))
    assert double / single == pytest.approx(2.0, rel=1e-9)


def test_output_frequency_with_a_changing_amplitude():
    wave = stepped_record(150e3, 40)
    wave["vi"] *= np.linspace(0.5, 1.0, len(wave["vi"]))
    assert fit.output_frequency(wave) == pytest.approx(150e3, rel=1e-4)


# the rising zero at the start of the record has no sample before it, so it is no crossing
def test_output_frequency_needs_32_cycles():
    assert fit.output_frequency(stepped_record(150e3, 33.5)) == pytest.approx(150e3, rel=1e-9)
    with pytest.raises(MeasureError, match="31 whole cycles after done, 32 needed"):
        fit.output_frequency(stepped_record(150e3, 33))


def test_output_frequency_of_a_dead_output_fails():
    wave = stepped_record(150e3, 64)
    wave["vi"] = np.zeros_like(wave["vi"])
    with pytest.raises(MeasureError, match="0 whole cycles"):
        fit.output_frequency(wave)


def test_output_record_round_trip(tmp_path):
    wave = stepped_record(1.5e6, 40)
    path = tmp_path / "record.txt"
    with open(path, "w") as handle:
        handle.write("time vi\n")
        for time, value in zip(wave["time"], wave["vi"]):
            handle.write(f"{time:.12e} {value:.9e}\n")
    assert fit.output_frequency(fit.read_output_record(path)) == pytest.approx(1.5e6, rel=1e-8)


@pytest.mark.parametrize("name, words", [
    ("search_output_missing.txt", "not found"),
    ("search_output_header_only.txt", "fewer than two data rows"),
    ("search_output_garbled.txt", "non-numeric"),
    ("empty_wave.txt", "empty"),
])
def test_bad_output_record_fails(name, words):
    with pytest.raises(MeasureError, match=words):
        fit.read_output_record(CASES / name)


# slicer threshold

def ramp_wave(edges_from, freq=2e6, cycles=40, start=25e-6, first_mv=0.01, step=2 ** 0.125,
              supply=1.8, missing=(), stray=(), double=(), points=400):
    t = np.linspace(0, start + cycles / freq, int((start * freq + cycles) * points) + 1)
    phase = np.clip((t - start) * freq, 0, None)
    va = 1e-3 * first_mv * step ** phase * np.sin(2 * math.pi * phase)
    cycle, within = np.floor(phase).astype(int), phase % 1
    gives = (cycle >= edges_from) & ~np.isin(cycle, missing)
    high = gives & (within > 0.1) & (within < 0.6)
    high |= np.isin(cycle, double) & (within > 0.7) & (within < 0.9)
    high |= np.isin(cycle, stray) & (within > 0.3) & (within < 0.4)
    # the slicer's clock rests high between edges, as the transistor run shows below threshold
    clk = np.where(high | (cycle < edges_from) & ~np.isin(cycle, stray), supply, 0.0)
    clk = np.where(t < start, supply, clk)
    return {"time": t, "clk": clk, "va": va}


def ramp_peak_to_peak(cycle, first_mv=0.01, step=2 ** 0.125):
    return 1e-3 * first_mv * (step ** (cycle + 0.25) + step ** (cycle + 0.75))


@pytest.mark.parametrize("edges_from", [5, 17, 38])
def test_slicer_threshold_at_a_known_cycle(edges_from):
    threshold = fit.slicer_threshold(ramp_wave(edges_from), 25e-6, 2e6, 1.8)
    assert threshold == pytest.approx(ramp_peak_to_peak(edges_from), rel=2e-3)


def test_slicer_threshold_follows_a_factor_of_two():
    single = fit.slicer_threshold(ramp_wave(17, first_mv=0.01), 25e-6, 2e6, 1.8)
    double = fit.slicer_threshold(ramp_wave(17, first_mv=0.02), 25e-6, 2e6, 1.8)
    assert double / single == pytest.approx(2.0, rel=1e-9)


def test_slicer_threshold_at_20_khz():
    wave = ramp_wave(12, freq=20e3, start=25e-6)
    assert fit.slicer_threshold(wave, 25e-6, 20e3, 1.8) == pytest.approx(ramp_peak_to_peak(12),
                                                                         rel=2e-3)


def test_slicer_threshold_ignores_an_early_edge():
    wave = ramp_wave(17, stray=[3])
    assert fit.slicer_threshold(wave, 25e-6, 2e6, 1.8) == pytest.approx(ramp_peak_to_peak(17),
                                                                        rel=2e-3)


@pytest.mark.parametrize("broken", ["missing", "double"])
def test_slicer_threshold_after_the_last_broken_cycle(broken):
    wave = ramp_wave(17, **{broken: [25]})
    assert fit.slicer_threshold(wave, 25e-6, 2e6, 1.8) == pytest.approx(ramp_peak_to_peak(26),
                                                                        rel=2e-3)


def test_slicer_without_steady_edges_fails():
    with pytest.raises(MeasureError, match="0 edges in the last cycle"):
        fit.slicer_threshold(ramp_wave(17, missing=[39]), 25e-6, 2e6, 1.8)
    with pytest.raises(MeasureError, match="0 edges in the last cycle"):
        fit.slicer_threshold(ramp_wave(45), 25e-6, 2e6, 1.8)


def test_slicer_edges_from_the_first_cycle_fail():
    with pytest.raises(MeasureError, match="below the ramp"):
        fit.slicer_threshold(ramp_wave(0), 25e-6, 2e6, 1.8)


def test_slicer_record_too_short_fails():
    with pytest.raises(MeasureError, match="two or more"):
        fit.slicer_threshold(ramp_wave(0, cycles=1), 25e-6, 2e6, 1.8)


def test_slicer_record_round_trip(tmp_path):
    wave = ramp_wave(17)
    path = tmp_path / "slicer.txt"
    with open(path, "w") as handle:
        handle.write(" time v(clk) va\n")
        for row in zip(wave["time"], wave["clk"], wave["va"]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    threshold = fit.slicer_threshold(fit.read_slicer_record(path), 25e-6, 2e6, 1.8)
    assert threshold == pytest.approx(ramp_peak_to_peak(17), rel=2e-3)


@pytest.mark.parametrize("name, words", [
    ("slicer_ramp_missing.txt", "not found"),
    ("empty_wave.txt", "empty"),
    ("slicer_ramp_header_only.txt", "fewer than two data rows"),
    ("slicer_ramp_garbled.txt", "non-numeric"),
    ("slicer_ramp_no_clock.txt", "no column 'v\\(clk\\)'"),
])
def test_bad_slicer_record_fails(name, words):
    with pytest.raises(MeasureError, match=words):
        fit.read_slicer_record(CASES / name)


def test_model_slicer_waits_for_its_threshold(tmp_path):
    freq = float(fit.law(64, 301e3, 0.41))
    events = run_model(tmp_path, *FITTED, "+slicer_min_mvpp=25", range_hi=0, code=64,
                       code_after=64, slicer_ns=0, change_ns=1e9, stop_ns=1e3 + 1e9 * 12 / freq)

    # 31 (1 - 0.6 exp(-n / 3)) reaches 25 mVpp after 3.39 cycles
    cycles = (events["edge"] - events["enable"]) * freq
    assert len(cycles) >= 6
    assert 3.39 <= cycles[0] < 4.4
    assert min(events["envelope"]) >= 25


# search testbench with the logic and the model

def run_search(tmp_path, *plusargs, **settings):
    binary = tmp_path / "search_tb.vvp"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "sv" / "oveq_ctrl.sv"),
                        str(ROOT / "sv" / "oveq_model.sv"), str(ROOT / "benches" / "search_tb.sv")],
                       check=True, capture_output=True)
    arguments = [f"+{name}={value}" for name, value in settings.items()] + list(plusargs)
    return subprocess.run(["vvp", "-N", str(binary), *arguments], cwd=tmp_path,
                          capture_output=True, text=True)


def test_search_record_gives_the_law_at_the_final_code(tmp_path):
    result = run_search(tmp_path, *FITTED, target_hz=600e3, range_hi=1, cycle_limit=60000,
                        record="record.txt", record_cycles=512)
    assert result.returncode == 0
    code = int(result.stdout.split("result code ")[1].split()[0])
    freq = fit.output_frequency(fit.read_output_record(tmp_path / "record.txt"))
    assert freq == pytest.approx(float(fit.law(code, 2.77e6, 0.27)), rel=1e-6)
    assert freq == pytest.approx(600e3, rel=0.05)


def test_search_without_done_writes_no_record(tmp_path):
    result = run_search(tmp_path, *FITTED, target_hz=600e3, range_hi=1, cycle_limit=1000,
                        record="record.txt", record_cycles=512)
    assert result.returncode != 0
    assert "done not asserted" in result.stdout + result.stderr
    assert not (tmp_path / "record.txt").exists()


def test_search_record_too_short_fails(tmp_path):
    result = run_search(tmp_path, *FITTED, target_hz=600e3, range_hi=1, cycle_limit=60000,
                        record="record.txt", record_cycles=8 * 20)
    assert result.returncode == 0
    with pytest.raises(MeasureError, match="whole cycles after done, 32 needed"):
        fit.output_frequency(fit.read_output_record(tmp_path / "record.txt"))
