#!/usr/bin/env python3
"""Copies the oscillator bench's tuning table of one corner into tests/cases/ for the logic bench."""
import argparse
import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = ["band", "vctrl_v", "frequency_ghz", "ring_current_ma"]


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"{path}: expected the columns {','.join(COLUMNS)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} fields")
        table.append((int(row[0]), float(row[1]), float(row[2]), float(row[3])))

    # every band at both ends of the control window
    bands = sorted({row[0] for row in table})
    if bands != list(range(64)):
        raise ValueError(f"{path}: bands {bands[0]} to {bands[-1]}, {len(bands)} of 64")
    low = min(row[1] for row in table)
    high = max(row[1] for row in table)
    for band in bands:
        controls = {row[1] for row in table if row[0] == band}
        if low not in controls or high not in controls:
            raise ValueError(f"{path}: band {band} is not measured at both window ends")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="tuning.csv of an oscillator bench run")
    parser.add_argument("corner")
    parser.add_argument("--run", required=True, help="words naming the run, for the first line")
    args = parser.parse_args()

    table = read_table(args.table)
    path = os.path.join(ROOT, "tests", "cases", f"tuning_{args.corner}.csv")
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by benches/tuning_cases.py from the oscillator bench at {args.corner}, {args.run}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for band, vctrl, frequency, current in table:
            writer.writerow([band, f"{vctrl:.4f}", f"{frequency:.5f}", f"{current:.4f}"])
    print(f"{path}: {len(table)} points")


if __name__ == "__main__":
    sys.exit(main())
