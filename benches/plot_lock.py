#!/usr/bin/env python3
"""Plot the loop bench's settling run: vctrl, div against ref_i, and the lock events."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
from loop import MARGIN, PROBES, STOP, TREF  # noqa: E402
from model import edges  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    folder, output = sys.argv[1:]
    data = np.loadtxt(os.path.join(folder, "settle.dat"))
    if data.ndim != 2 or data.shape[1] != 2 * len(PROBES):
        sys.exit(f"plot_lock: {folder}/settle.dat does not hold the settling run's probes")
    time = data[:, 0]
    columns = {probe: data[:, 2 * k + 1] for k, probe in enumerate(PROBES)}
    vdd = np.max(columns["ref_i"])
    half = vdd / 2

    # div after each reference edge, wrapped into one reference period around zero
    ref = edges.crossings(time, columns["ref_i"], half)
    div = edges.crossings(time, columns["div"], half)
    nearest = np.array([div[np.argmin(np.abs(div - edge))] for edge in ref])
    lag = (nearest - ref + TREF / 2) % TREF - TREF / 2

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time * 1e9, columns["xpll.vctrl"], lw=0.6)
    axes[0].axhline(MARGIN, color="grey", ls=":")
    axes[0].axhline(vdd - MARGIN, color="grey", ls=":")
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(ref * 1e9, lag * 1e12, ".-", ms=2, lw=0.6)
    axes[1].set_ylabel("div after ref_i (ps)")
    for shift, (label, probe) in enumerate((("acquisition", "en_strong_l"), ("lock_ind", "lock_ind"),
                                            ("hold", "hold_l"), ("lock", "lock"))):
        axes[2].plot(time * 1e9, columns[probe] / vdd + 1.2 * shift, lw=0.8)
    axes[2].set_yticks([0.5, 1.7, 2.9, 4.1], ["acquisition", "lock_ind", "hold", "lock"])
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
    corner = os.path.basename(os.path.normpath(folder))
    title = f"loop bench settling run at {corner}: behavioural oscillator and divider, other blocks schematic"
    if time[-1] < STOP * (1 - 1e-6):
        title += f"\nthe run stopped at {time[-1] * 1e9:.1f} ns of {STOP * 1e9:.0f} ns"
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
