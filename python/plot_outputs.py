#!/usr/bin/env python3
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from oveq_measure import MeasureError, read_wave, whole_cycles


def last_cycles(path, count):
    wave = read_wave(path, ["time", "vi", "vq"])
    t, vi, vq = wave["time"], wave["vi"], wave["vq"]
    edges = whole_cycles(t, vi, count)
    inside = (t >= edges[0]) & (t <= edges[-1])
    return (t[inside] - edges[0]) / (edges[-1] - edges[0]) * count, vi[inside], vq[inside]


def main(folder, output, runs="*"):
    waves = sorted(pathlib.Path(folder).glob(f"{runs}/wave.txt"))
    if not waves:
        sys.exit(f"plot_outputs: no wave.txt under {folder}")
    figure, axes = plt.subplots(len(waves), 1, figsize=(6, 2.2 * len(waves)), squeeze=False)
    for axis, path in zip(axes[:, 0], waves):
        try:
            cycles, vi, vq = last_cycles(path, 3)
        except MeasureError as error:
            sys.exit(f"plot_outputs: {error}")
        axis.plot(cycles, vi * 1e3, label="in-phase (i_p - i_n)")
        axis.plot(cycles, vq * 1e3, label="quadrature (q_p - q_n)")
        axis.set_title(path.parent.name.replace("_", " "), fontsize=9)
        axis.set_ylabel("mV")
        axis.grid(alpha=0.3)
    axes[-1, 0].set_xlabel("cycles")
    axes[0, 0].legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_outputs.py RUN_FOLDER OUTPUT.png [RUN_GLOB]")
    main(*sys.argv[1:])
