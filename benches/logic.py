#!/usr/bin/env python3
"""Logic bench: pll_ctrl in Icarus closed around the stepping model, then the reset test.

Its figures come from the RTL and the stepping model, never from transistors.
"""
import argparse
import csv
import fnmatch
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

from model.parameters import BANDS, WEAK_CODES, LoopParameters  # noqa: E402
import simulate  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "runs" / "logic"
CORNERS = ("tt", "ss_hot", "ff_cold")
N_RANGE = range(14, 19)
RELEASE_SEEDS = range(201, 207)
FREF = 250e6

# The watchdog clears the lock pin after its synchroniser and eight quiet div_q edges, 10 reference
# cycles at N = 16, read here to within one sample. Precharge must follow within 4 cycles of the
# first returning edge (two-flop synchroniser, the failure edge, one sample). A fresh search takes
# 50 cycles of precharge, six gates of 23 cycles and one or two final gates of 135. Acquisition is
# allowed 123 cycles after the longest search.
WATCHDOG_CYCLES = (9, 11)
PRECHARGE_LIMIT = 4
SEARCH_LIMIT = PRECHARGE_LIMIT + 50 + 6 * 23 + 2 * 135
RECOVERY_LIMIT = SEARCH_LIMIT + 123

# synthetic curves at the ends of the plan's bank: band step, span in band steps across the
# control window, and the Kvco they give at 4 GHz
SYNTHETIC = {
    "step_1pct": (0.010, 2.5),
    "step_2pct": (0.020, 2.5),
    "kvco_250": (0.0075, 2.5),
    "kvco_1000": (0.020, 3.75),
}


# loop values
def tuning_curve(path):
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    frequency = {}
    for row in csv.DictReader(lines):
        frequency.setdefault(int(row["band"]), {})[float(row["vctrl_v"])] = float(row["frequency_ghz"]) * 1e9
    if sorted(frequency) != list(range(BANDS)):
        raise ValueError(f"{path}: bands {sorted(frequency)[:3]}... instead of 0 to {BANDS - 1}")

    # a band measured at more points than the rest is read at the shared points only
    voltages = sorted(set.intersection(*(set(points) for points in frequency.values())))
    if len(voltages) < 2:
        raise ValueError(f"{path}: the bands share fewer than two control voltages")
    return voltages, [[frequency[band][v] for v in voltages] for band in range(BANDS)]


def pump(vdd, rail, current):
    """Up and down current against vctrl, each falling to zero at the rail it drives toward."""
    voltages = [0.0, rail, vdd - rail, vdd]
    return voltages, [current, current, current, 0.0], [0.0, current, current, current]


def corner_parameters(corner, voltages=None, frequency=None, half_step=None, source=None):
    values = tomllib.loads((CASES / f"loop_{corner}.toml").read_text())
    if voltages is None:
        voltages, frequency = tuning_curve(CASES / values["tuning"])
    vdd = values["vdd_v"]
    strong_v, strong_up, strong_down = pump(vdd, values["strong_rail_v"], values["strong_a"])
    weak_v = strong_v
    weak_up, weak_down = [], []
    for code in range(WEAK_CODES):
        _, up, down = pump(vdd, values["strong_rail_v"], values["weak_unit_a"] * (4 + code))
        weak_up.append(up)
        weak_down.append(down)
    return LoopParameters(
        corner=corner, vdd_v=vdd, fref_hz=values["fref_hz"],
        tuning_vctrl_v=voltages, tuning_frequency_hz=frequency,
        half_step=values["half_step"] if half_step is None else half_step,
        strong_vctrl_v=strong_v, strong_up_a=strong_up, strong_down_a=strong_down,
        weak_vctrl_v=weak_v, weak_up_a=weak_up, weak_down_a=weak_down,
        r_ohm=values["r_ohm"], c1_f=values["c1_f"], c2_f=values["c2_f"],
        # no ring sweeps behind the case files, so no band carries a Kvco or varactor load for the linear loop
        band_codes=[], band_vctrl_v=[], band_kvco_hz_per_v=[], band_varactor_f=[],
        vmid_v=values["vmid_v"], precharge_tau_s=values["precharge_tau_s"], pfd_reset_s=values["pfd_reset_s"],
        lockind_tau_s=values["lockind_tau_s"], lockind_assert_deg=values["lockind_assert_deg"],
        lockind_release_deg=values["lockind_release_deg"], div_delay_s=values["div_delay_s"],
        div_q_offset_deg=values["div_q_offset_deg"], restart_latency_s=values["restart_latency_s"],
        source=source or f"tests/cases/loop_{corner}.toml and {values['tuning']}"), values


def synthetic_parameters(name):
    step, span = SYNTHETIC[name]
    voltages = [0.2, 0.5]
    frequency = [[4.0e9 * (1 + step) ** (band - 32) * (1 + span * step * (v - 0.35) / 0.3) for v in voltages]
                 for band in range(BANDS)]

    # the planned half-step capacitor slows every band by half a step during the gates
    parameters, values = corner_parameters("tt", voltages, frequency, half_step=-step / 2,
                                           source=f"synthetic bank {name} with tests/cases/loop_tt.toml")
    parameters.corner = f"tt_{name}"
    return parameters, values


# targets beside code boundaries
def middle_frequency(parameters, band):
    row = parameters.tuning_frequency_hz[band]
    v = parameters.vmid_v
    voltages = parameters.tuning_vctrl_v
    k = min(max(sum(1 for x in voltages if x <= v) - 1, 0), len(voltages) - 2)
    return row[k] + (row[k + 1] - row[k]) * (v - voltages[k]) / (voltages[k + 1] - voltages[k])


def nearest_band(parameters, target):
    """The band that a fresh search finds, with the bounds at the geometric midpoints of the centres."""
    middle = [middle_frequency(parameters, band) for band in range(BANDS)]
    return min(range(BANDS), key=lambda band: abs(math.log(middle[band] / target)))


def boundary_targets(parameters, n):
    """Ring scale and the nearer band for targets 0.1 band step either side of the boundary nearest N fref."""
    target = n * parameters.fref_hz
    middle = [middle_frequency(parameters, band) for band in range(BANDS)]
    lower = min(range(BANDS - 1), key=lambda b: abs(math.sqrt(middle[b] * middle[b + 1]) - target))
    boundary = math.sqrt(middle[lower] * middle[lower + 1])
    step = middle[lower + 1] / middle[lower] - 1
    targets = []
    for side, band in ((-1, lower), (1, lower + 1)):
        point = boundary * (1 + side * 0.1 * step)
        targets.append((side, target / point, band))
    return targets, step


def measured_boundaries(curves):
    """Every target beside a boundary on the measured curves: corner, N, side, ring scale and nearer band."""
    for curve in CORNERS:
        parameters = curves[curve][1]
        for n in N_RANGE:
            targets, _ = boundary_targets(parameters, n)
            for side, scale, band in targets:
                yield curve, n, "below" if side < 0 else "above", scale, band


# the plan
def plan_cases(curves):
    plan = []

    def add(name, kind, curve, **options):
        plan.append(dict(name=name, kind=kind, parameters=str(curves[curve][0]), corner=curve, **options))

    # band search and lock beside code boundaries, every N
    for curve, (path, parameters, _) in curves.items():
        for n in N_RANGE:
            targets, _ = boundary_targets(parameters, n)
            for side, scale, band in targets:
                label = "below" if side < 0 else "above"
                add(f"search_{curve}_n{n}_{label}", "search", curve, n=n, scale=scale, expected_band=band,
                    seed=n)

    # the same targets on the measured curves at further release phases
    for curve, n, label, scale, band in measured_boundaries(curves):
        for seed in RELEASE_SEEDS:
            add(f"search_{curve}_n{n}_{label}_seed{seed}", "search", curve, n=n, scale=scale,
                expected_band=band, seed=seed)

    # random ring phase at release, with the target at a band's centre so that only the phase varies
    for curve in CORNERS:
        parameters = curves[curve][1]
        band = min(range(BANDS), key=lambda b: abs(middle_frequency(parameters, b) - 16 * FREF))
        scale = 16 * FREF / middle_frequency(parameters, band)
        for seed in range(101, 105):
            add(f"phase_{curve}_seed{seed}", "search", curve, n=16, scale=scale, expected_band=band, seed=seed)

    # NDIV while locked
    for n_from, n_to in ((14, 18), (18, 14), (16, 15), (17, 16)):
        add(f"ndiv_{n_from}_to_{n_to}", "ndiv_change", "tt", n=n_from, n_to=n_to)

    # reference outage
    for curve in CORNERS:
        band = nearest_band(curves[curve][1], 16 * FREF)
        recovery = dict(precharge_limit=PRECHARGE_LIMIT, search_limit=SEARCH_LIMIT, recovery_limit=RECOVERY_LIMIT,
                        expected_band=band)
        add(f"reference_gate_{curve}", "reference_gate", curve, outage_cycles=250, **recovery)
        add(f"reference_hold_{curve}", "reference_hold", curve, outage_cycles=250, watchdog_cycles=WATCHDOG_CYCLES,
            **recovery)

    # outage in lock beside code boundaries, where the walk after the return meets the half step's
    # offset from the midpoints
    for curve, n, label, scale, band in measured_boundaries(curves):
        add(f"reference_hold_{curve}_n{n}_{label}", "reference_hold", curve, n=n, scale=scale, seed=n,
            outage_cycles=250, watchdog_cycles=WATCHDOG_CYCLES, precharge_limit=PRECHARGE_LIMIT,
            search_limit=SEARCH_LIMIT, recovery_limit=RECOVERY_LIMIT, expected_band=band)

    # curve shifted after lock, three bands down and two and three up
    for curve in CORNERS:
        parameters = curves[curve][1]
        _, step = boundary_targets(parameters, 16)
        first = nearest_band(parameters, 16 * FREF)
        for label, bands in (("", 3), ("_up2", -2), ("_up3", -3)):
            factor = (1 + step) ** bands
            add(f"band_shift{label}_{curve}", "band_shift", curve, shift_factor=factor, loss_limit=1000,
                first_band=first, expected_band=nearest_band(parameters, 16 * FREF / factor))

    # hold windows with edge jitter
    for n in (15, 16, 17):
        add(f"hold_windows_n{n}", "hold_windows", "tt", n=n, windows=1000, jitter_s=curves["tt"][2]["jitter_s"])

    # reset in every state
    for state in ("precharge", "search", "acquire", "settle", "locked", "trim"):
        add(f"reset_in_{state}", "reset_in_state", "tt", state=state)

    # target outside every band
    add("outside_above_tt", "outside_bands", "tt", scale=0.5, limit=8000)
    add("outside_below_tt", "outside_bands", "tt", scale=2.5, limit=8000)
    return plan


def curves_in(workdir):
    curves = {}
    for corner in CORNERS:
        parameters, values = corner_parameters(corner)
        curves[corner] = (workdir / f"loop_{corner}.json", parameters, values)
    for name in SYNTHETIC:
        parameters, values = synthetic_parameters(name)
        curves[name] = (workdir / f"loop_{name}.json", parameters, values)
    for path, parameters, _ in curves.values():
        parameters.to_json(path)
    return curves


# reset test
def reset_unknowns(workdir):
    result = subprocess.run(["make", "-f", str(ROOT / "rtl" / "rtl.mk"), "reset-run"], cwd=ROOT,
                            capture_output=True, text=True)
    (workdir / "reset_test.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"make reset-run failed with exit {result.returncode}")
    found = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError("make reset-run printed no single reset_unknowns line")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", help="run only the cases whose names match this pattern")
    parser.add_argument("--rtl", help="folder of the logic's sources (default rtl/)")
    parser.add_argument("--workdir", default=str(RUNS))
    options = parser.parse_args()

    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    curves = curves_in(workdir)
    plan = plan_cases(curves)
    if options.only:
        plan = [entry for entry in plan if fnmatch.fnmatch(entry["name"], options.only)]
        if not plan:
            raise SystemExit(f"no case matches {options.only}")

    runner = simulate.build(workdir, options.rtl)
    records = simulate.run(runner, workdir, plan)

    failures = 0
    print(f"{'case':32s} {'result':6s} figures")
    for entry in plan:
        record = records[entry["name"]]
        figures = " ".join(f"{key}={value}" for key, value in record["figures"].items())
        print(f"{entry['name']:32s} {'pass' if record['passed'] else 'MISS':6s} {figures}")
        if not record["passed"]:
            failures += 1
            print(f"{'':32s} reason: {record['reason']}")

    searches = [records[entry["name"]]["figures"] for entry in plan if entry["kind"] == "search"]
    spans = [figures["search_cycles"] for figures in searches if "search_cycles" in figures]
    locks = [figures["lock_time_us"] for figures in searches if "lock_time_us" in figures]
    if spans:
        print(f"band search {min(spans)} to {max(spans)} cycles ({min(spans) / FREF * 1e6:.2f} to "
              f"{max(spans) / FREF * 1e6:.2f} us) in {len(spans)} search cases")
    if locks:
        print(f"reset to lock {min(locks):.2f} to {max(locks):.2f} us in {len(locks)} search cases")
    for curve in CORNERS:
        for n in N_RANGE:
            chosen = [records[entry["name"]]["figures"] for entry in plan
                      if entry["kind"] == "search" and entry["corner"] == curve and entry.get("n") == n]
            spans = sorted({figures["search_cycles"] for figures in chosen if "search_cycles" in figures})
            locks = [figures["lock_time_us"] for figures in chosen if "lock_time_us" in figures]
            if locks:
                print(f"{curve:8s} N = {n}: search {', '.join(map(str, spans))} cycles, reset to lock "
                      f"{min(locks):.2f} to {max(locks):.2f} us in {len(locks)} of {len(chosen)} cases")

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"{len(plan)} cases, {len(plan) - failures} passed, {failures} missed, {cpu:.0f} CPU seconds")
    print(f"failures = {failures}")
    if options.only is None:
        print(f"reset_unknowns = {reset_unknowns(workdir)}")


if __name__ == "__main__":
    main()
