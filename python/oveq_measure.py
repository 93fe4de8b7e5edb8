#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

POINTS_PER_CYCLE = 64
MIN_SAMPLES_PER_CYCLE = 16
HARMONICS = range(2, 10)
SETTLED_SHARE = 0.9

# schmitt band around the mean, as a share of peak to peak. The floor keeps
# solver ripple on a dead output from being counted as cycles.
HYSTERESIS = 0.05
HYSTERESIS_FLOOR = 1e-6

# cycle lengths may stray this far from their median before the crossings
# are taken as broken (a missed edge doubles one cycle)
CYCLE_SPREAD = 0.25


class MeasureError(Exception):
    pass


# wave file

def read_wave(path, names):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"wave file {path} not found") from None
    except UnicodeDecodeError:
        raise MeasureError(f"wave file {path} is not plain text") from None
    except OSError as error:
        raise MeasureError(f"cannot read wave file {path}: {error.strerror}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"wave file {path} is empty")

    _, header = numbered[0]
    if all(is_number(field) for field in header):
        raise MeasureError(f"{path}: first line holds no vector names (set wr_vecnames)")
    header = [name.lower() for name in header]

    columns = {}
    for name in ("time", *names):
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
        columns[name] = header.index(name)

    rows = numbered[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: garbled row, {len(fields)} fields for {len(header)} columns")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled row, non-numeric field") from None
        if not np.all(np.isfinite(data[row])):
            raise MeasureError(f"{path}:{number}: garbled row, non-finite value")

    wave = {name: data[:, column] for name, column in columns.items()}

    steps = np.diff(wave["time"])
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path}:{number}: time does not increase")
    return wave


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# windows and crossings

def window(t, v, start, stop):
    inside = (t > start) & (t < stop)
    edges = np.interp([start, stop], t, v)
    return (np.concatenate(([start], t[inside], [stop])),
            np.concatenate(([edges[0]], v[inside], [edges[1]])))


def time_mean(t, v):
    return np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0])


def threshold(t, v, start, stop):
    tw, vw = window(t, v, start, stop)
    band = max(HYSTERESIS * (vw.max() - vw.min()), HYSTERESIS_FLOOR)
    return time_mean(tw, vw), band


def rising_crossings(t, v, level, band):
    state = np.where(v > level + band, 1, np.where(v < level - band, -1, 0))
    decided = np.flatnonzero(state)
    rises = (state[decided[:-1]] == -1) & (state[decided[1:]] == 1)
    armed = decided[1:][rises]

    # last raw crossing of the level before each sample that left the band
    raw = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    i = raw[np.searchsorted(raw, armed) - 1]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def check_cycles(t, edges, what):
    lengths = np.diff(edges)
    median = np.median(lengths)
    if lengths.max() > (1 + CYCLE_SPREAD) * median or lengths.min() < (1 - CYCLE_SPREAD) * median:
        raise MeasureError(
            f"{what}: irregular cycles, {lengths.min() / median:.2f} to "
            f"{lengths.max() / median:.2f} of their median length")
    samples = np.diff(np.searchsorted(t, edges))
    if samples.min() < MIN_SAMPLES_PER_CYCLE:
        raise MeasureError(
            f"{what}: a cycle holds only {samples.min()} samples, "
            f"at least {MIN_SAMPLES_PER_CYCLE} are needed (lower the maximum time step)")


def whole_cycles(t, v, count, what="vi"):
    # take the level from the second half of the record first, then from the
    # window itself, so that a start-up offset cannot bias it
    level, band = threshold(t, v, (t[0] + t[-1]) / 2, t[-1])
    for _ in range(2):
        crossings = rising_crossings(t, v, level, band)
        if len(crossings) < count + 1:
            raise MeasureError(
                f"{what}: {max(len(crossings) - 1, 0)} whole cycles found, {count} needed")
        edges = crossings[-count - 1:]
        level, band = threshold(t, v, edges[0], edges[-1])
    check_cycles(t, edges, what)
    return edges


def resample(t, v, edges, points_per_cycle):
    cycles = len(edges) - 1
    points = cycles * points_per_cycle
    grid = edges[0] + (edges[-1] - edges[0]) * np.arange(points) / points
    return np.interp(grid, t, v)


def cycle_peak_to_peak(t, v, edges):
    first = np.searchsorted(t, edges[:-1], side="left")
    last = np.searchsorted(t, edges[1:], side="right")
    return np.array([v[a:b].max() - v[a:b].min() for a, b in zip(first, last)])


# spectra

def harmonic(x, cycles, order):
    bins = np.fft.rfft(x - x.mean()) / len(x)
    return bins[cycles * order]


def harmonic_powers(x, cycles):
    return {order: abs(harmonic(x, cycles, order)) ** 2 for order in (1, *HARMONICS)}


def thd_db(x, cycles):
    powers = harmonic_powers(x, cycles)
    return 10 * math.log10(sum(powers[order] for order in HARMONICS) / powers[1])


def wrap_deg(angle):
    return 180 - (180 - angle) % 360


def phase_deg(x, y, cycles):
    fundamentals = harmonic(x, cycles, 1), harmonic(y, cycles, 1)
    if min(map(abs, fundamentals)) < HYSTERESIS_FLOOR:
        raise MeasureError("no fundamental on one output, phase is undefined")
    lead = np.angle(fundamentals[0]) - np.angle(fundamentals[1])
    return wrap_deg(math.degrees(lead))


# kinds

def measure_freq(wave, cycles):
    t, vi = wave["time"], wave["vi"]
    edges = whole_cycles(t, vi, cycles)
    return {"freq_khz": cycles / (edges[-1] - edges[0]) / 1e3}


def measure_tone(wave, cycles):
    t, vi, vq = wave["time"], wave["vi"], wave["vq"]
    edges = whole_cycles(t, vi, cycles)

    samples = np.searchsorted(t, edges[-1]) - np.searchsorted(t, edges[0])
    points_per_cycle = max(POINTS_PER_CYCLE, 2 * samples // cycles)
    xi = resample(t, vi, edges, points_per_cycle)
    xq = resample(t, vq, edges, points_per_cycle)

    return {
        "freq_khz": cycles / (edges[-1] - edges[0]) / 1e3,
        "thd_db": thd_db(xi, cycles),
        "vpp_i_mv": 1e3 * cycle_peak_to_peak(t, vi, edges).mean(),
        "vpp_q_mv": 1e3 * cycle_peak_to_peak(t, vq, edges).mean(),
        "phase_deg": phase_deg(xi, xq, cycles),
    }


def final_period(t, v, enable, first, last):
    # rough period from the second half after enable, then refined from the
    # crossings inside the final window it places
    start = (enable + t[-1]) / 2
    level, band = threshold(t, v, start, t[-1])
    crossings = rising_crossings(t, v, level, band)
    crossings = crossings[crossings > start]
    if len(crossings) < 3:
        raise MeasureError("vi: no oscillation after enable")
    period = np.median(np.diff(crossings))

    for _ in range(3):
        start, stop = enable + first * period, enable + last * period
        if stop > t[-1]:
            raise MeasureError(
                f"final window ends at {stop:.4g} s, past the end of the data at {t[-1]:.4g} s")
        level, band = threshold(t, v, start, stop)
        crossings = rising_crossings(t, v, level, band)
        edges = crossings[(crossings >= start) & (crossings <= stop)]
        if len(edges) < 2:
            raise MeasureError("vi: no whole cycle in the final window")
        check_cycles(t, edges, "vi final window")
        period = (edges[-1] - edges[0]) / (len(edges) - 1)

    if enable + last * period > t[-1]:
        raise MeasureError(
            f"final window ends at {enable + last * period:.4g} s, "
            f"past the end of the data at {t[-1]:.4g} s")
    return period


def measure_startup(wave, enable, first, last):
    t, vi, vq = wave["time"], wave["vi"], wave["vq"]
    if not t[0] <= enable < t[-1]:
        raise MeasureError(f"enable time {enable:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")

    period = final_period(t, vi, enable, first, last)
    edges = enable + period * np.arange(last + 1)
    check_cycles(t, edges, "cycles after enable")

    amplitude_i = cycle_peak_to_peak(t, vi, edges)
    amplitude_q = cycle_peak_to_peak(t, vq, edges)
    final_i = amplitude_i[first:last].mean()
    final_q = amplitude_q[first:last].mean()

    settled = (amplitude_i >= SETTLED_SHARE * final_i) & (amplitude_q >= SETTLED_SHARE * final_q)
    unsettled = np.flatnonzero(~settled)
    start = unsettled[-1] + 1 if len(unsettled) else 0
    if start >= last:
        raise MeasureError(
            f"outputs do not hold {SETTLED_SHARE:.0%} of their final amplitude by cycle {last}")

    envelope = amplitude_i[first:last]
    return {
        "freq_khz": 1 / period / 1e3,
        "cycles": float(start + 1),
        "vpp_i_mv": 1e3 * final_i,
        "vpp_q_mv": 1e3 * final_q,
        "envelope_pp_pct": 100 * (envelope.max() - envelope.min()) / envelope.mean(),
    }


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def parse(argv):
    common = Parser(add_help=False)
    common.add_argument("--file", help="wave file (default $SIGNOFF_DIR/wave.txt)")

    parser = Parser(prog="oveq_measure.py")
    kinds = parser.add_subparsers(dest="kind", required=True, parser_class=Parser)

    tone = kinds.add_parser("tone", parents=[common])
    tone.add_argument("--cycles", type=int, default=20)

    freq = kinds.add_parser("freq", parents=[common])
    freq.add_argument("--cycles", type=int, default=20)

    startup = kinds.add_parser("startup", parents=[common])
    startup.add_argument("--enable", type=float, required=True, help="enable time (s)")
    startup.add_argument("--final-from", type=int, default=60)
    startup.add_argument("--final-to", type=int, default=80)

    options = parser.parse_args(argv)
    if getattr(options, "cycles", 1) < 1:
        raise MeasureError("--cycles must be at least 1")
    if options.kind == "startup" and not 0 <= options.final_from < options.final_to:
        raise MeasureError("need 0 <= --final-from < --final-to")
    return options


def wave_path(options):
    if options.file:
        return options.file
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no --file given")
    return os.path.join(folder, "wave.txt")


def measure(options):
    path = wave_path(options)
    if options.kind == "freq":
        return measure_freq(read_wave(path, ["vi"]), options.cycles)
    wave = read_wave(path, ["vi", "vq"])
    if options.kind == "tone":
        return measure_tone(wave, options.cycles)
    return measure_startup(wave, options.enable, options.final_from, options.final_to)


def main(argv=None):
    try:
        with np.errstate(all="ignore"):
            figures = measure(parse(argv))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"oveq_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
