#!/usr/bin/env python3
"""Plot the tuning curves that the oscillator bench wrote for one corner."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BAND_LOW = 3.5
BAND_HIGH = 4.5


def load(path):
    curves = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
        for row in csv.DictReader(lines):
            band = int(row["band"])
            curves.setdefault(band, []).append((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    if sorted(curves) != list(range(64)):
        raise SystemExit(f"{path}: expected bands 0 to 63, found {len(curves)}")
    return {band: np.array(sorted(points)) for band, points in curves.items()}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_tuning.py TUNING.csv RUN_NAME OUTPUT.png")
    path, run, output = sys.argv[1:]
    curves = load(path)
    ends = np.array([[curves[band][0, 1], curves[band][-1, 1]] for band in range(64)])
    measured = [band for band in range(64) if len(curves[band]) > 2]

    figure, (fan, edges, shape) = plt.subplots(1, 3, figsize=(11, 3.4))
    colours = plt.cm.viridis(np.linspace(0, 1, 64))
    for band in range(64):
        fan.plot(curves[band][:, 0], curves[band][:, 1], color=colours[band], lw=0.7)
    fan.set_xlabel("vctrl (V)")
    fan.set_ylabel("frequency (GHz)")

    codes = np.arange(64)
    edges.fill_between(codes, ends[:, 0], ends[:, 1], color="tab:blue", alpha=0.3, lw=0)
    edges.plot(codes, ends[:, 0], lw=0.8, label="vctrl at window bottom")
    edges.plot(codes, ends[:, 1], lw=0.8, label="vctrl at window top")
    edges.set_xlabel("band code")
    for axis in (fan, edges):
        axis.axhspan(BAND_LOW, BAND_HIGH, color="tab:orange", alpha=0.15, lw=0, label="3.5 to 4.5 GHz")
        axis.grid(alpha=0.3)
    edges.legend(fontsize=7, loc="upper left")

    # each measured curve relative to its own window bottom, so that the bends show
    for band in measured:
        curve = curves[band]
        shape.plot(curve[:, 0], 100 * (curve[:, 1] / curve[0, 1] - 1), marker="o", ms=3, lw=0.9,
                   color=colours[band], label=f"band {band}, {curve[0, 1]:.2f} GHz at bottom")
    shape.set_xlabel("vctrl (V)")
    shape.set_ylabel("frequency above window bottom (%)")
    shape.grid(alpha=0.3)
    if measured:
        shape.legend(fontsize=7, loc="upper left")
    figure.suptitle(f"ring tuning, transistor schematic, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
