import math

import numpy as np

import oveq_measure as measure
from oveq_measure import MeasureError

FULL_CODE = 255
BASE_UNITS = 10.0
RANGES = (0, 1)

# inversion coefficient at code 255, searched on a log grid and then refined
C_GRID = np.concatenate(([0.0], np.geomspace(1e-4, 100.0, 241)))
GOLDEN_STEPS = 80

# time constants of the start-up envelope that the fit searches, in cycles
TAU_GRID = np.geomspace(0.05, 200.0, 241)

# effective base of the law, in DAC units
BASE_GRID = np.linspace(2.0, 40.0, 153)


# frequency law

def g(i):
    return 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(i, dtype=float)))


def law(code, full, c, base=BASE_UNITS):
    x = (base + np.asarray(code, dtype=float)) / (base + FULL_CODE)
    return full * x * g(c * x) / g(c)


def log_misfit(codes, freqs, c, base):
    shape = np.log(law(codes, 1.0, c, base))
    offset = np.mean(np.log(freqs) - shape)
    residual = np.log(freqs) - shape - offset
    return float(np.sum(residual ** 2)), math.exp(offset)


def golden_minimum(cost, low, high):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    cost_a, cost_b = cost(a), cost(b)
    for _ in range(GOLDEN_STEPS):
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - ratio * (high - low)
            cost_a = cost(a)
        else:
            low, a, cost_a = a, b, cost_b
            b = low + ratio * (high - low)
            cost_b = cost(b)
    return (low + high) / 2


# best point of a grid, refined between its neighbours
def grid_minimum(cost, grid):
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, len(grid) - 1)]
    value = golden_minimum(cost, low, high)
    return grid[best] if costs[best] < cost(value) else value


# least squares of log f, with F in closed form for each c
def fit_shape(codes, freqs, base):
    c = grid_minimum(lambda value: log_misfit(codes, freqs, value, base)[0], C_GRID)
    cost, full = log_misfit(codes, freqs, c, base)
    return cost, full, float(c)


# F, c and the effective base; the base is searched as well, because the DAC's base current
# and the inverters' subthreshold slope put the law's zero a little below code -10
def fit_law(codes, freqs, base=None):
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if len(codes) != len(freqs) or len(set(codes.tolist())) < 2:
        raise MeasureError("the fit needs frequencies at two codes or more")
    if np.any(~np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError("the fit needs positive, finite frequencies")
    if base is not None:
        _, full, c = fit_shape(codes, freqs, base)
        return full, c, float(base)
    if len(set(codes.tolist())) < 3:
        raise MeasureError("the fit of the base needs frequencies at three codes or more")

    base = grid_minimum(lambda value: fit_shape(codes, freqs, value)[0], BASE_GRID)
    _, full, c = fit_shape(codes, freqs, base)
    return full, c, float(base)


def error_pct(model, transistor):
    return 100.0 * abs(model - transistor) / transistor


def fit_ranges(rows, codes, base=None):
    return {range_hi: fit_law(codes, frequencies(rows, range_hi, codes), base)
            for range_hi in RANGES}


def check_errors(rows, fitted, codes):
    checks = []
    for range_hi in RANGES:
        for code, freq in zip(codes, frequencies(rows, range_hi, codes)):
            model = float(law(code, *fitted[range_hi]))
            checks.append((range_hi, code, freq, model, error_pct(model, freq)))
    return checks, max(check[-1] for check in checks)


def search_errors(results):
    if not results:
        raise MeasureError("no search result")
    errors = [error_pct(result[3], result[1]) for result in results]
    return errors, max(errors)


# halfway between the frequencies of the two codes around near
def midway_target(full, c, base, near):
    table = law(np.arange(FULL_CODE + 1), full, c, base)
    code = int(np.searchsorted(table, near, side="right")) - 1
    if not 0 <= code < FULL_CODE:
        raise MeasureError(f"{near:g} Hz lies outside the codes ({table[0]:g} to {table[-1]:g} Hz)")
    return float((table[code] + table[code + 1]) / 2), code


# frequency record, one "range_hi code freq_hz" row per transistor run

RECORD_HEADER = ("range_hi", "code", "freq_hz")


def write_record(path, rows):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(RECORD_HEADER) + "\n")
        for range_hi, code, freq in rows:
            handle.write(f"{range_hi:d} {code:d} {freq:.9g}\n")


def read_record(path):
    numbered = measure.numbered_lines(path, "record")
    if tuple(numbered[0][1]) != RECORD_HEADER:
        raise MeasureError(f"{path}: first line is not '{' '.join(RECORD_HEADER)}'")
    if len(numbered) < 2:
        raise MeasureError(f"record {path} holds no rows")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(RECORD_HEADER):
            raise MeasureError(f"{path}:{number}: garbled row, {len(fields)} fields for 3 columns")
        try:
            range_hi, code, freq = int(fields[0]), int(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled row, not a number") from None
        if range_hi not in RANGES or not 0 <= code <= FULL_CODE:
            raise MeasureError(f"{path}:{number}: range {range_hi} or code {code} out of bounds")
        if not math.isfinite(freq) or freq <= 0:
            raise MeasureError(f"{path}:{number}: frequency {fields[2]} is not positive")
        if any((range_hi, code) == row[:2] for row in rows):
            raise MeasureError(f"{path}:{number}: range {range_hi} code {code} given twice")
        rows.append((range_hi, code, freq))
    return rows


def frequencies(rows, range_hi, codes):
    found = {code: freq for row_range, code, freq in rows if row_range == range_hi}
    missing = [code for code in codes if code not in found]
    if missing:
        raise MeasureError(
            f"no frequency for range {range_hi} at code {', '.join(map(str, missing))}")
    return [found[code] for code in codes]


# start-up envelope

# shortfall = 1 - amplitude / final = (1 - start) exp(-n / tau)
# the loop overshoots and rings for a few cycles, which this form cannot follow, so every
# cycle before the final window is fitted and the start is held between 0 and 1; a few
# percent of overshoot otherwise turns the fit into a step from a negative start
def envelope_misfit(cycles, shortfall, tau):
    decay = np.exp(-cycles / tau)
    scale = min(max(np.dot(shortfall, decay) / np.dot(decay, decay), 0.0), 1.0)
    return float(np.sum((shortfall - scale * decay) ** 2)), float(scale)


def fit_envelope(cycles, shortfall):
    cycles = np.asarray(cycles, dtype=float)
    shortfall = np.asarray(shortfall, dtype=float)
    if len(cycles) < 2 or len(cycles) != len(shortfall):
        raise MeasureError("the envelope fit needs two cycles or more")
    if not np.all(np.isfinite(shortfall)):
        raise MeasureError("the envelope fit needs finite amplitudes")
    tau = grid_minimum(lambda value: envelope_misfit(cycles, shortfall, value)[0], TAU_GRID)
    return 1.0 - envelope_misfit(cycles, shortfall, tau)[1], float(tau)


def measure_envelope(wave, enable, first, last):
    t, vi = wave["time"], wave["vi"]
    if not t[0] <= enable < t[-1]:
        raise MeasureError(f"enable time {enable:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")
    if not measure.oscillates(t, vi, (enable + t[-1]) / 2):
        raise MeasureError("vi does not oscillate after enable")

    period = measure.final_period(t, vi, enable, first, last)
    edges = enable + period * np.arange(last + 1)
    measure.check_cycles(t, edges, "cycles after enable")
    amplitude = measure.cycle_peak_to_peak(t, vi, edges)
    final = amplitude[first:last].mean()
    if final <= measure.HYSTERESIS_FLOOR:
        raise MeasureError("vi has no final amplitude")

    # each cycle's peak to peak stands at its middle
    shortfall = 1.0 - amplitude[:first] / final
    start, tau = fit_envelope(np.arange(first) + 0.5, shortfall)
    return {
        "amp_mvpp": 1e3 * final,
        "start_fraction": start,
        "tau_cycles": tau,
        "freq_hz": 1.0 / period,
    }


# model output after the search

# whole cycles of vi that the search testbench must record after done
OUTPUT_CYCLES = 32


def read_output_record(path):
    return measure.read_wave(path, ["vi"])


# the model holds vi for a sixteenth of a cycle at a time, so every cycle crosses the level
# at the same step and the mean period is exact to the 1 ps rounding of the steps
def output_frequency(wave, cycles=OUTPUT_CYCLES):
    t, vi = wave["time"], wave["vi"]
    level, band = measure.threshold(t, vi, t[0], t[-1])
    crossings = measure.rising_crossings(t, vi, level, band)
    if len(crossings) < cycles + 1:
        raise MeasureError(f"vi: {max(len(crossings) - 1, 0)} whole cycles after done, "
                           f"{cycles} needed")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


# slicer threshold

# clock and input of the slicer run, with ngspice's name for the clock column
def read_slicer_record(path):
    wave = measure.read_wave(path, ["v(clk)", "va"])
    wave["clk"] = wave.pop("v(clk)")
    return wave


# peak to peak of va in the first cycle from which the slicer gives exactly one clock edge in
# every cycle up to the end of a rising ramp of the input, cycles counted from start at freq
def slicer_threshold(wave, start, freq, supply):
    t, clk, va = wave["time"], wave["clk"], wave["va"]
    count = int(math.floor((t[-1] - start) * freq * (1 + 1e-9)))
    if not t[0] <= start or count < 2:
        raise MeasureError(f"the record holds {max(count, 0)} whole cycles after {start:g} s, "
                           f"two or more are needed")
    bounds = start + np.arange(count + 1) / freq

    edges = measure.rising_crossings(t, clk, supply / 2, supply / 4)
    per_cycle = np.histogram(edges, bins=bounds)[0]
    amplitude = measure.cycle_peak_to_peak(t, va, bounds)
    if per_cycle[-1] != 1:
        raise MeasureError(f"the slicer gives {per_cycle[-1]} edges in the last cycle, "
                           f"at {1e3 * amplitude[-1]:.4g} mVpp")
    broken = np.flatnonzero(per_cycle != 1)
    if not len(broken):
        raise MeasureError(f"the slicer gives an edge in every cycle from the first, "
                           f"at {1e3 * amplitude[0]:.4g} mVpp, so its threshold lies below the ramp")
    return float(amplitude[broken[-1] + 1])
