#!/usr/bin/env python3
"""Plot the output phase noise by source that the model bench wrote for one corner (generates the PNG)."""
import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(path):
    with open(path, newline="") as handle:
        lines = handle.readlines()
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows or "frequency_hz" not in rows[0] or "total" not in rows[0]:
        raise SystemExit(f"{path}: no frequency_hz and total columns")
    found = re.search(r"N = \d+ with Kvco at [^;]+", "".join(line for line in lines if line.startswith("#")))
    case = found.group(0) if found else "case not given"
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}, case


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_noise.py PHASE_NOISE.csv RUN_NAME OUTPUT.png")
    path, run, output = sys.argv[1:]
    columns, case = load(path)
    frequency = columns.pop("frequency_hz")
    total = columns.pop("total")

    figure, axis = plt.subplots(figsize=(7.6, 3.8))
    for name, values in columns.items():
        axis.semilogx(frequency, values, lw=0.9, label=name.replace("_", " "))
    axis.semilogx(frequency, total, color="black", lw=1.6, label="total")
    axis.set_xlabel("offset from the output (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_ylim(max(total.max() - 90, min(values.min() for values in columns.values())), total.max() + 10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axis.set_title(f"output phase noise by source, model on transistor block runs, {run}\n"
                   f"{case}, divider not simulated", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
