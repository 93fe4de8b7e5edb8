#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

POINTS_PER_CYCLE = 64
MIN_SAMPLES_PER_CYCLE = 16
HARMONICS = range(2, 10)

# start-up ends once both outputs stay inside this band around their final amplitude
SETTLED_BAND = (0.9, 1.1)

# a tone window whose cycle amplitudes spread more than this share of their mean is
# still settling, and its THD and phase would read the envelope, not the waveform
TONE_SETTLING_BAND = 0.05

# fewer rising crossings than this in the part of the record that is searched means
# that the output does not oscillate; amplitudes are then still measured
MIN_CROSSINGS = 3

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

# non-blank lines of a text file, split into fields, with their line numbers
def numbered_lines(path, what):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{what} {path} not found") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{what} {path} is not plain text") from None
    except OSError as error:
        raise MeasureError(f"cannot read {what} {path}: {error.strerror}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{what} {path} is empty")
    return numbered


def read_wave(path, names):
    numbered = numbered_lines(path, "wave file")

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
        return None
    lead = np.angle(fundamentals[0]) - np.angle(fundamentals[1])
    return wrap_deg(math.degrees(lead))


# kinds

def dead_figures(t, columns, start):
    # a record with no oscillation: its amplitude is what the second part of the record
    # shows (near zero for a dead output), and no frequency, THD or phase exists
    tw = t[t >= start]
    if len(tw) < 2:
        raise MeasureError("no data after the start of the measured part")
    figures = {}
    for name, v in columns.items():
        vw = v[t >= start]
        figures[f"vpp_{name[1:]}_mv"] = 1e3 * (vw.max() - vw.min())
    return figures


def oscillates(t, v, start):
    level, band = threshold(t, v, start, t[-1])
    crossings = rising_crossings(t, v, level, band)
    return np.count_nonzero(crossings > start) >= MIN_CROSSINGS


def note(text):
    print(f"oveq_measure: {text}", file=sys.stderr)


def measure_freq(wave, cycles):
    t, vi = wave["time"], wave["vi"]
    half = (t[0] + t[-1]) / 2
    if not oscillates(t, vi, half):
        note("vi does not oscillate, so no frequency is given")
        return dead_figures(t, {"vi": vi}, half)
    edges = whole_cycles(t, vi, cycles)
    return {"freq_khz": cycles / (edges[-1] - edges[0]) / 1e3}


def check_settled(what, amplitude, cycles):
    # a dead output is a valid record, and its spread would read solver noise
    if amplitude.mean() < HYSTERESIS_FLOOR:
        return
    spread = (amplitude.max() - amplitude.min()) / amplitude.mean()
    if spread > TONE_SETTLING_BAND:
        raise MeasureError(
            f"{what}: cycle amplitude spreads {spread:.1%} of its mean over the last {cycles} "
            f"cycles, more than {TONE_SETTLING_BAND:.0%}, so the tone has not settled")


def measure_tone(wave, cycles):
    t, vi, vq = wave["time"], wave["vi"], wave["vq"]
    half = (t[0] + t[-1]) / 2
    if not oscillates(t, vi, half):
        note("vi does not oscillate, so no frequency, THD or phase is given")
        return dead_figures(t, {"vi": vi, "vq": vq}, half)
    edges = whole_cycles(t, vi, cycles)

    amplitude_i = cycle_peak_to_peak(t, vi, edges)
    amplitude_q = cycle_peak_to_peak(t, vq, edges)
    check_settled("vi", amplitude_i, cycles)
    check_settled("vq", amplitude_q, cycles)

    samples = np.searchsorted(t, edges[-1]) - np.searchsorted(t, edges[0])
    points_per_cycle = max(POINTS_PER_CYCLE, 2 * samples // cycles)
    xi = resample(t, vi, edges, points_per_cycle)
    xq = resample(t, vq, edges, points_per_cycle)

    figures = {
        "freq_khz": cycles / (edges[-1] - edges[0]) / 1e3,
        "thd_db": thd_db(xi, cycles),
        "vpp_i_mv": 1e3 * amplitude_i.mean(),
        "vpp_q_mv": 1e3 * amplitude_q.mean(),
        "dc_i_mv": 1e3 * time_mean(*window(t, vi, edges[0], edges[-1])),
        "dc_q_mv": 1e3 * time_mean(*window(t, vq, edges[0], edges[-1])),
    }
    phase = phase_deg(xi, xq, cycles)
    if phase is None:
        note("vq has no fundamental, so no phase is given")
    else:
        figures["phase_deg"] = phase
    return figures


def final_period(t, v, enable, first, last):
    # rough period from the second half after enable, then refined from the
    # crossings inside the final window it places
    start = (enable + t[-1]) / 2
    level, band = threshold(t, v, start, t[-1])
    crossings = rising_crossings(t, v, level, band)
    crossings = crossings[crossings > start]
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

    half = (enable + t[-1]) / 2
    if not oscillates(t, vi, half):
        note("vi does not oscillate after enable, so no cycle count is given")
        return dead_figures(t, {"vi": vi, "vq": vq}, half)

    period = final_period(t, vi, enable, first, last)
    edges = enable + period * np.arange(last + 1)
    check_cycles(t, edges, "cycles after enable")

    amplitude_i = cycle_peak_to_peak(t, vi, edges)
    amplitude_q = cycle_peak_to_peak(t, vq, edges)
    final_i = amplitude_i[first:last].mean()
    final_q = amplitude_q[first:last].mean()

    low, high = SETTLED_BAND
    settled = np.ones(last, dtype=bool)
    for amplitude, final in ((amplitude_i, final_i), (amplitude_q, final_q)):
        settled &= (amplitude >= low * final) & (amplitude <= high * final)
    unsettled = np.flatnonzero(~settled)
    start = unsettled[-1] + 1 if len(unsettled) else 0

    envelope = amplitude_i[first:last]
    figures = {"freq_khz": 1 / period / 1e3}
    if start < last and min(final_i, final_q) > HYSTERESIS_FLOOR:
        figures["cycles"] = float(start + 1)
    else:
        note(f"the outputs do not stay within {low:.0%} to {high:.0%} of their final amplitude "
             f"by cycle {last}, so no cycle count is given")

    # smallest share of the final amplitude on either output from enable until both first reach
    # the low edge of the band, which shows a start that dies out before it grows
    if min(final_i, final_q) > HYSTERESIS_FLOOR:
        share = np.minimum(amplitude_i / final_i, amplitude_q / final_q)
        reached = np.flatnonzero(share >= low)
        until = reached[0] + 1 if len(reached) else last
        figures["envelope_min_pct"] = 100 * share[:until].min()
    figures.update({
        "vpp_i_mv": 1e3 * final_i,
        "vpp_q_mv": 1e3 * final_q,
        "envelope_pp_pct": 100 * (envelope.max() - envelope.min()) / envelope.mean(),
    })
    return figures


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
