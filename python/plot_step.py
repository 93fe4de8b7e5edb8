#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oveq_measure as measure  # noqa: E402


def envelope(path):
    wave = measure.read_wave(path, ["vi", "vq"])
    t, vi, vq = wave["time"], wave["vi"], wave["vq"]
    level, band = measure.threshold(t, vi, (t[0] + t[-1]) / 2, t[-1])
    edges = measure.rising_crossings(t, vi, level, band)
    amplitude = np.hypot(measure.cycle_peak_to_peak(t, vi, edges),
                         measure.cycle_peak_to_peak(t, vq, edges)) / math.sqrt(2)
    return edges[:-1], amplitude


def step_time(folder):
    for line in (folder / "run.log").read_text().splitlines():
        if line.startswith("tstep_us = "):
            return float(line.split("=")[1]) * 1e-6
    raise SystemExit(f"no tstep_us in {folder / 'run.log'}")


def main(folder, out):
    runs = sorted(Path(folder).glob("*/wave.txt"))
    if not runs:
        raise SystemExit(f"no wave.txt under {folder}")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for path in runs:
        name = path.parent.name
        start, amplitude = envelope(path)
        period = np.median(np.diff(start[len(start) // 2:]))
        cycles = (start - step_time(path.parent)) / period
        axis = axes[1 if "range_hi_1" in name else 0]
        label = name.replace("_range_hi_0.0", "").replace("_range_hi_1.0", "").replace("_", " ")
        axis.plot(cycles, 1e3 * amplitude, label=label, linewidth=1)
    for axis, title in zip(axes, ("low range", "high range")):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("cycles after the step")
        axis.axvline(0, color="grey", linewidth=0.5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("rms of the two peak-to-peak amplitudes (mV)")
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
