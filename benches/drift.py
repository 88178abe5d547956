#!/usr/bin/env python3
"""Drift of the ring with band and control held at the 4.0 GHz point of tt, 0.7 V, 25 C."""
import argparse
import csv
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import corner  # noqa: E402
from osc import PERIODS, SETTLE, STEPS, Bench, BenchError, frequency_over  # noqa: E402

TARGET = 4.0e9
CONDITIONS = [
    ("nominal", 0.7, 25),
    ("low supply", 0.665, 25),
    ("high supply", 0.735, 25),
    ("cold", 0.7, -40),
    ("hot", 0.7, 125),
]
SKIP = 1.5e-9
SLOWEST = 3.0e9
FASTEST = 5.0e9
CURVE = (0.2, 0.275, 0.35, 0.425, 0.5)
SEARCH = range(28, 35)


def header(vdd, temp):
    lines = []
    for line in corner.header("tt").splitlines():
        if line.startswith(".temp"):
            line = f".temp {temp}"
        elif line.startswith(".param vdd="):
            line = f".param vdd={vdd}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def bias_pbias(workdir, header_path, netlist, label):
    """pbias of the bias block alone at one condition."""
    deck = [f"* drift, bias block at {label}", f".include {header_path}", f".include {netlist}",
            "Vdd vdd 0 {vdd}", "Xbias nbias pbias vmid vref_duty vdd 0 bias",
            ".control", "op", "print v(pbias)", ".endc", ".end"]
    name = f"bias_{label.replace(' ', '_')}"
    with open(os.path.join(workdir, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True)
    found = re.search(r"^v\(pbias\)\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or not found:
        raise BenchError(f"{name}: the bias block gave no operating point")
    return float(found.group(1))


def points(bench, name, plan):
    """Frequency at each (band, vctrl) of plan, in one run after the bias has settled."""
    length = (SETTLE + PERIODS + 0.5) / SLOWEST
    segments = [(band, vctrl, length + (SKIP if index == 0 else 0.0))
                for index, (band, vctrl) in enumerate(plan)]
    starts, (time, diff, current) = bench.transient(name, segments, 1 / (STEPS * FASTEST))
    found = {}
    for start, (band, vctrl, length) in zip(starts, segments):
        begin = start + (SKIP if start == 0 else 0.0) + SETTLE / SLOWEST
        result = frequency_over(time, diff, current, begin, start + length, swing=bench.vdd)
        if result is None:
            raise BenchError(f"{name}: band {band} at {vctrl:.3f} V gives no frequency "
                             f"between {SLOWEST / 1e9:.1f} and {FASTEST / 1e9:.1f} GHz")
        if result[0] > FASTEST:
            raise BenchError(f"{name}: band {band} at {vctrl:.3f} V runs at {result[0] / 1e9:.2f} GHz, "
                             f"above the {FASTEST / 1e9:.1f} GHz that sets the time step")
        found[(band, vctrl)] = result[0]
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=os.path.join(ROOT, "build", "runs", "ring", "drift"))
    parser.add_argument("--ring", default=os.path.join(ROOT, "circuits", "ring.sp"),
                        help="ring netlist, for trying a variant")
    parser.add_argument("--search", default=f"{SEARCH.start}:{SEARCH.stop}",
                        help="first:last + 1 of the bands searched for 4.0 GHz at mid-supply control")
    args = parser.parse_args()
    args.workdir, args.ring = os.path.abspath(args.workdir), os.path.abspath(args.ring)
    first, last = (int(word) for word in args.search.split(":"))
    search_bands = range(first, last)
    os.makedirs(args.workdir, exist_ok=True)
    with open(os.path.join(HERE, "spiceinit")) as source, \
            open(os.path.join(args.workdir, ".spiceinit"), "w") as target:
        target.write(source.read())

    netlist = os.path.join(args.workdir, "netlist.spice")
    with open(netlist, "w") as out:
        for part in ("build/kit/asap7sc7p5t_28_R.sp", args.ring, "circuits/bank.sp",
                     "circuits/outbuf.sp", "circuits/bias.sp"):
            with open(os.path.join(ROOT, part)) as source:
                out.write(source.read() + "\n")

    # The bias block's static pbias at each condition holds the header gate. A live bias block
    # would add several nanoseconds of settling to every run and nothing to a static drift.
    def bench_at(vdd, temp, label):
        path = os.path.join(args.workdir, f"header_{label.replace(' ', '_')}.spice")
        with open(path, "w") as handle:
            handle.write(header(vdd, temp))
        level = bias_pbias(args.workdir, path, netlist, label)
        print(f"{label}: pbias {level:.4f} V from the bias block")
        return Bench(path, netlist, args.workdir, "tt", vdd, pbias=[f"Vpbias pbias 0 {level:.6f}"])

    nominal = bench_at(0.7, 25, "nominal")
    middle = nominal.vdd / 2

    # band and control for 4.0 GHz
    search = points(nominal, "search", [(band, middle) for band in search_bands])
    band = min(search_bands, key=lambda code: abs(search[(code, middle)] - TARGET))
    curve = points(nominal, "curve", [(band, vctrl) for vctrl in CURVE])
    frequencies = np.array([curve[(band, vctrl)] for vctrl in CURVE])
    if np.any(np.diff(frequencies) <= 0) or not frequencies[0] <= TARGET <= frequencies[-1]:
        raise BenchError(f"band {band} does not pass 4.0 GHz monotonically over the window")
    vctrl = float(np.interp(TARGET, frequencies, CURVE))
    print(f"held: band {band}, vctrl {vctrl:.4f} V")

    rows = []
    for label, vdd, temp in CONDITIONS:
        bench = bench_at(vdd, temp, label)
        found = points(bench, label.replace(" ", "_"),
                       [(band, vctrl), (band, bench.low), (band, bench.high)])
        rows.append((label, vdd, temp, found[(band, vctrl)], found[(band, bench.low)],
                     found[(band, bench.high)]))

    reference, low_end, high_end = rows[0][3], rows[0][4], rows[0][5]
    span = 100 * (high_end - low_end) / reference
    below = 100 * (reference - low_end) / reference
    above = 100 * (high_end - reference) / reference
    print(f"span of band {band} at nominal: {span:.2f} % ({below:.2f} % below the held point, "
          f"{above:.2f} % above)")
    print(f"{'condition':12} {'vdd':>6} {'temp':>5} {'held GHz':>9} {'drift %':>8} "
          f"{'low end GHz':>12} {'high end GHz':>13} {'4.0 GHz in band':>16}")
    with open(os.path.join(args.workdir, "drift.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["condition", "vdd_v", "temp_c", "held_ghz", "drift_pct", "low_end_ghz",
                         "high_end_ghz", "target_in_band"])
        for label, vdd, temp, held, low, high in rows:
            drift = 100 * (held - reference) / reference
            inside = "yes" if low <= TARGET <= high else "no"
            print(f"{label:12} {vdd:6.3f} {temp:5d} {held / 1e9:9.4f} {drift:8.2f} "
                  f"{low / 1e9:12.4f} {high / 1e9:13.4f} {inside:>16}")
            writer.writerow([label, vdd, temp, f"{held / 1e9:.5f}", f"{drift:.3f}",
                             f"{low / 1e9:.5f}", f"{high / 1e9:.5f}", inside])


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"drift: {error}")
