#!/usr/bin/env python3
"""Datasheet curves from the run folders that `signoff run signoff/oveq.toml` leaves in build/."""
import argparse
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from oveq_measure import read_wave

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_folders(spec, bench, pattern="*"):
    folders = sorted(path for path in (spec / bench).glob(pattern) if path.is_dir())
    if not folders:
        sys.exit(f"plot_datasheet: no runs of {bench} under {spec}")
    return folders


def corner_of(folder):
    return folder.name.split("_")[0]


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"wrote {output}")


def frequency_against_code(spec, output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for folder in run_folders(spec, "model"):
        corner = corner_of(folder)
        points = np.genfromtxt(folder / "frequencies.txt", names=True)
        curve = np.genfromtxt(folder / "model_curve.txt", names=True)
        for range_hi, axis in enumerate(axes):
            chosen = points["range_hi"] == range_hi
            axis.plot(points["code"][chosen], points["freq_hz"][chosen] / 1e3, "o",
                      color=COLOURS.get(corner), label=f"{corner} transistors")
            chosen = curve["range_hi"] == range_hi
            axis.plot(curve["code"][chosen], curve["freq_hz"][chosen] / 1e3, "-",
                      color=COLOURS.get(corner), linewidth=1, label=f"{corner} model")
    for range_hi, axis in enumerate(axes):
        axis.set_yscale("log")
        axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_xlabel("code")
        axis.set_ylabel("frequency (kHz)")
        axis.set_title(f"range {range_hi}")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=6)
    figure.suptitle("model bench: transistors (extracted core) and fitted model", fontsize=8)
    save(figure, output)


def thd_against_frequency(spec, output):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    points = {corner: [] for corner in CORNERS}
    for bench in ("thd_20k", "midband", "thd_2m"):
        for folder in run_folders(spec, bench):
            values = figures(folder / "post.log")
            points.setdefault(corner_of(folder), []).append((values["freq_khz"], values["thd_db"]))
    for corner, pairs in points.items():
        if pairs:
            pairs.sort()
            axis.plot([p[0] for p in pairs], [p[1] for p in pairs], "o-", color=COLOURS.get(corner),
                      label=corner)
    axis.axhline(-28, color="black", linewidth=0.8, linestyle="--", label="limit")
    axis.set_xscale("log")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("THD of i_p - i_n (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("thd_20k, midband and thd_2m benches, extracted core", fontsize=8)
    save(figure, output)


def startup_waveform(spec, output, run="tt_code_0_range_hi_1", enable_s=2e-6, cycles=30):
    wave = read_wave(spec / "startup" / run / "wave.txt", ["time", "vi", "vq"])
    freq_hz = figures(spec / "startup" / run / "post.log")["freq_khz"] * 1e3
    after = (wave["time"] >= enable_s - 1e-6) & (wave["time"] <= enable_s + cycles / freq_hz)
    figure, axis = plt.subplots(figsize=(6, 2.8))
    time_us = (wave["time"][after] - enable_s) * 1e6
    axis.plot(time_us, wave["vi"][after] * 1e3, linewidth=0.6, label="i_p - i_n")
    axis.plot(time_us, wave["vq"][after] * 1e3, linewidth=0.6, label="q_p - q_n")
    axis.set_xlabel("time from enable (us)")
    axis.set_ylabel("output (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(f"startup bench, {run.replace('_', ' ')}, extracted core", fontsize=8)
    save(figure, output)


def quadrature_phase(spec, output):
    phases = {0: [], 1: []}
    silent = {0: 0, 1: 0}
    # the nominal runs of each corner sit in the same folder, and only the samples count here
    for folder in run_folders(spec, "quadrature", "tt_range_hi_*_sample_*"):
        range_hi = int(re.search(r"range_hi_(\d)", folder.name).group(1))
        values = figures(folder / "post.log") if (folder / "post.log").exists() else {}
        if "phase_deg" in values:
            phases[range_hi].append(values["phase_deg"])
        else:
            silent[range_hi] += 1
    figure, axis = plt.subplots(figsize=(5, 3))
    bins = np.arange(85, 95.01, 0.25)
    for range_hi in (0, 1):
        mean = f", mean {np.mean(phases[range_hi]):.2f} deg" if phases[range_hi] else ""
        axis.hist(phases[range_hi], bins=bins, alpha=0.6,
                  label=f"range {range_hi} ({len(phases[range_hi])} samples{mean}, "
                        f"{silent[range_hi]} without a figure)")
    axis.axvline(87, color="black", linewidth=0.8, linestyle="--")
    axis.axvline(93, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("phase of q against i (deg)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=6)
    axis.set_title("quadrature bench, tt, mismatch samples, extracted core", fontsize=8)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="build/signoff/oveq/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec, out = pathlib.Path(args.spec), pathlib.Path(args.out)
    frequency_against_code(spec, out / "frequency_code.png")
    thd_against_frequency(spec, out / "thd_frequency.png")
    startup_waveform(spec, out / "startup.png")
    quadrature_phase(spec, out / "quadrature_phase.png")


if __name__ == "__main__":
    main()
