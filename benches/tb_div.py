#!/usr/bin/env python3
"""Divider bench over N = 14 to 18, at 4 GHz and at the highest band-search frequency of each corner."""
import os
import re
import resource
import sys

import corner

ROOT = corner.ROOT
DECK = os.path.join(ROOT, "benches", "tb_div.sp")
TOP_FREQUENCY = {"tt": 5.2e9, "ss_hot": 5.2e9, "ff_cold": 4.8e9}
RATIOS = range(14, 19)
PHASES = (0.3, 0.7)
OFFSET_LIMIT = 2.0


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def points(name):
    """Every ratio at both frequencies, and a second release phase at N = 16 and 4 GHz."""
    for fring in (4e9, TOP_FREQUENCY[name]):
        for ndiv in RATIOS:
            yield ndiv, fring, PHASES[0]
    yield 16, 4e9, PHASES[1]


def run_point(name, ndiv, fring, phase, text, cells):
    rundir = os.path.join(ROOT, "build", "runs", "tb_div", name, f"n{ndiv}_{fring / 1e9:.1f}g_{phase:.1f}")
    corner.prepare(rundir, name, cells)
    text = re.sub(r"(?m)^\.param ndiv=.*$", f".param ndiv={ndiv}", text)
    text = re.sub(r"(?m)^\.param fring=.*$", f".param fring={fring:.4g}", text)
    text = re.sub(r"(?m)^\.param phase=.*$", f".param phase={phase}", text)
    deck = os.path.join(rundir, "tb_div.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    start = cpu_seconds()
    values = corner.run(rundir, deck)
    values["cpu_s"] = cpu_seconds() - start
    return values


def main(names):
    with open(DECK) as handle:
        text = handle.read()
    cells = corner.cells_of(DECK)
    columns = "corner N f_GHz phase ratio div_delay_ps divq_delay_ps divq_duty_pct offset_deg latency cpu_s"
    print(columns)
    failures = []
    for name in names:
        for ndiv, fring, phase in points(name):
            values = run_point(name, ndiv, fring, phase, text, cells)
            row = [name, ndiv, f"{fring / 1e9:.1f}", phase, f"{values['ratio']:.3f}",
                   f"{values['div_delay'] * 1e12:.1f}", f"{values['divq_delay'] * 1e12:.1f}",
                   f"{values['q_duty_pct']:.2f}", f"{values['offset_deg']:.2f}",
                   f"{values['latency']:.2f}", f"{values['cpu_s']:.0f}"]
            print(" ".join(str(item) for item in row), flush=True)
            point = f"{name} N={ndiv} {fring / 1e9:.1f} GHz phase {phase}"
            for key in ("ratio_first", "ratio"):
                if abs(values[key] - ndiv) > 0.01:
                    failures.append(f"{point}: {key} {values[key]:.3f}")
            if abs(values["offset_deg"]) > OFFSET_LIMIT:
                failures.append(f"{point}: offset {values['offset_deg']:.2f} deg")
    if failures:
        sys.exit("failed: " + "; ".join(failures))


if __name__ == "__main__":
    chosen = sys.argv[1:] or list(TOP_FREQUENCY)
    unknown = [name for name in chosen if name not in corner.corners()]
    if unknown:
        sys.exit(f"unknown corner {' '.join(unknown)}")
    main(chosen)
