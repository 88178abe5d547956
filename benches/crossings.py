#!/usr/bin/env python3
"""Each block's shortest bench once at every crossing of benches/crossings.toml (schematic)."""
import argparse
import concurrent.futures
import json
import os
import re
import resource
import subprocess
import sys
import traceback

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
import corner  # noqa: E402

OUTPUT = os.path.join(ROOT, "build", "crossings", "results.json")

# ring node edges of the divider bench by device corner (tb_div.sp keys them on cap_scale, which a
# passives crossing would turn to the other device corner's edge)
DIVIDER_EDGE = {"tt": "41p", "ss": "53p", "ff": "35p"}

RING_CELLS = ["ring", "bank", "outbuf", "bias"]
REACH_BANDS = (0, 1, 62, 63)
LATCHED_BANDS = (0, 63)
RAMP_BANDS = (0,)
# The header's gate (pring) recovers from the first operating point with a time constant near 5 ns at
# ff_cold, and slower with the passives at 1.2, so the first band waits 16 ns rather than osc.py's 6 ns.
REACH_SETTLE = 16e-9


class Record:
    """Figures and checks of one bench at one crossing."""

    def __init__(self, block, bench, crossing):
        self.block, self.bench, self.crossing = block, bench, crossing
        self.rows = []
        self.error = None
        self.cpu = 0.0

    def figure(self, name, value, limit="", passed=None, unit=""):
        value = float(value) if isinstance(value, (int, float)) and not isinstance(value, bool) else value
        passed = None if passed is None else bool(passed)
        self.rows.append({"figure": name, "value": value, "unit": unit, "limit": limit, "passed": passed})

    def at_most(self, name, value, top, unit=""):
        self.figure(name, value, f"<= {top:g} {unit}".strip(), value <= top, unit)

    def at_least(self, name, value, bottom, unit=""):
        self.figure(name, value, f">= {bottom:g} {unit}".strip(), value >= bottom, unit)

    def within(self, name, value, low, high, unit=""):
        self.figure(name, value, f"{low:g} to {high:g} {unit}".strip(), low <= value <= high, unit)

    def failed(self):
        return self.error is not None or any(row["passed"] is False for row in self.rows)

    def as_dict(self):
        return {"block": self.block, "bench": self.bench, "crossing": self.crossing, "cpu_s": round(self.cpu, 1),
                "status": "fail" if self.failed() else "pass", "error": self.error, "figures": self.rows}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def plain_deck(name, deck, text=None):
    """One plain deck at one crossing in build/runs/DECK/NAME; text replaces the deck's own lines."""
    deck = os.path.join(BENCHES, deck)
    stem = os.path.splitext(os.path.basename(deck))[0]
    rundir = os.path.join(ROOT, "build", "runs", stem, name)
    corner.prepare(rundir, name, corner.cells_of(deck))
    if text is not None:
        deck = os.path.join(rundir, os.path.basename(deck))
        with open(deck, "w") as handle:
            handle.write(text)
    try:
        return corner.run(rundir, deck)
    except SystemExit as stop:
        raise RuntimeError(str(stop)) from None


# blocks

def bias(record):
    values = plain_deck(record.crossing, "tb_bias.sp")
    for ramp in ("fast", "slow"):
        record.figure(f"start_{ramp}_ns", values[f"start_{ramp}"] * 1e9, "starts (measure found)", True, "ns")
        record.at_most(f"power_{ramp}_mw", values[f"power_{ramp}"] * 1e3, 0.2, "mW")
        record.figure(f"vmid_error_{ramp}_mv", values[f"vmid_error_{ramp}"] * 1e3, unit="mV")
        record.figure(f"ring_fin_{ramp}_ua", values[f"ring_fin_{ramp}"] * 1e6, unit="uA")


def filter_precharge(record):
    values = plain_deck(record.crossing, "tb_filter.sp")
    for start in ("low", "high"):
        for node in ("ctrl", "z"):
            record.at_most(f"precharge_{node}_{start}_ns", values[f"precharge_{node}_{start}"] * 1e9, 200, "ns")
        record.figure(f"vmid_error_{start}_mv", values[f"vmid_error_{start}"] * 1e3, unit="mV")


def detectors(record):
    values = plain_deck(record.crossing, "tb_pfd.sp")
    record.figure("reset_zero_ps", values["reset_zero"] * 1e12, unit="ps")
    record.figure("offset_zero_ps", values["offset_zero"] * 1e12, unit="ps")
    record.figure("pump_current_ua", values["pump_current"] * 1e6, unit="uA")
    for step in (5, 10, 20):
        record.within(f"gain_{step}", values[f"gain_{step}"], 0.5, 1.5)
    record.figure("lock_ind_end_v", values["lock_ind_end"], unit="V")


def lock_indicator(record):
    import tb_lockind

    name = record.crossing
    vdd = float(corner.setting(name)["vdd"])
    rundir = os.path.join(ROOT, "build", "runs", "tb_lockind", name)
    tb_lockind.prepare(rundir, name, None)
    for label, bracket, start in (("assert", tb_lockind.ASSERT_BRACKET, 0.4),
                                  ("release", tb_lockind.RELEASE_BRACKET, 0.6)):
        level, error, area, _ = tb_lockind.search(rundir, vdd, bracket, start)
        if level is None:
            record.figure(f"{label}_deg", None, f"inside {bracket[0]:g} to {bracket[1]:g} deg", False, "deg")
            continue
        record.figure(f"{label}_deg", level, f"inside {bracket[0]:g} to {bracket[1]:g} deg", True, "deg")
        record.figure(f"{label}_area_pct", area, unit="%")


def divider(record):
    name = record.crossing
    with open(os.path.join(BENCHES, "tb_div.sp")) as handle:
        text = handle.read()
    edge = DIVIDER_EDGE[corner.setting(name)["process"]]
    text, count = re.subn(r"(?m)^\.param tedge=.*$", f".param tedge={edge}", text)
    if count != 1:
        raise RuntimeError("tb_div.sp: no single '.param tedge=' line to set")
    values = plain_deck(name, "tb_div.sp", text)
    record.within("ratio", values["ratio"], 15.99, 16.01)
    record.within("ratio_first", values["ratio_first"], 15.99, 16.01)
    record.within("offset_deg", values["offset_deg"], -2.0, 2.0, "deg")
    record.figure("div_delay_ps", values["div_delay"] * 1e12, unit="ps")
    record.figure("q_duty_pct", values["q_duty_pct"], unit="%")
    record.figure("latency_periods", values["latency"])


def pump_ring(record):
    values = plain_deck(record.crossing, "tb_pump_ring.sp")
    record.figure("ring_ghz", values["fring"] / 1e9, unit="GHz")
    record.figure("hold_up_ua", values["up_a"] * 1e6, unit="uA")
    for copy in ("a", "b"):
        record.within(f"match_{copy}_pct", values[f"match_{copy}"], -2.0, 2.0, "%")
    record.figure("up_shift_pct", values["up_shift"], unit="%")
    record.figure("down_shift_pct", values["down_shift"], unit="%")


def output_buffer(record):
    import tb_outbuf

    name = record.crossing
    tb_outbuf.failures.clear()
    os.makedirs(tb_outbuf.RUN, exist_ok=True)
    with open(os.path.join(BENCHES, "spiceinit")) as source, \
            open(os.path.join(tb_outbuf.RUN, ".spiceinit"), "w") as target:
        target.write(source.read())
    table = tb_outbuf.trim_sweep(name, 4.0e9, [0, tb_outbuf.MID, 31])
    if table is None:
        raise RuntimeError("trim sweep gave no result: " + "; ".join(tb_outbuf.failures))
    record.figure("duty_code0_pct", table[0]["duty"], unit="%")
    record.within("duty_mid_pct", table[tb_outbuf.MID]["duty"], 48.0, 52.0, "%")
    record.figure("duty_code31_pct", table[31]["duty"], unit="%")

    offset = tb_outbuf.chain_offset(name)
    if offset is None:
        raise RuntimeError("chain run gave no result: " + "; ".join(tb_outbuf.failures))
    record.figure("chain_duty_pct", 50 + offset, unit="%")
    offsets = [offset, offset]
    result = tb_outbuf.detector_run(name, offsets)
    if result and any(abs(duty - target) > 0.05 for target, duty, _ in result[0]):
        offsets = [offsets[index] + duty - target for index, (target, duty, _) in enumerate(result[0])]
        result = tb_outbuf.detector_run(name, offsets)
    if result is None:
        raise RuntimeError("detector run gave no result: " + "; ".join(tb_outbuf.failures))
    rows, idle, active = result
    for target, duty, states in rows:
        want = target > 50
        record.within(f"ph_duty_at_{target}_pct", duty, target - 0.1, target + 0.1, "%")
        record.figure(f"decisions_at_{target}", "".join("1" if state else "0" for state in states),
                      "all " + ("1" if want else "0"), all(state == want for state in states))
    record.at_most("idle_current_ua", idle * 1e6, 1.0, "uA")
    record.figure("active_current_ua", active * 1e6, unit="uA")
    if tb_outbuf.failures:
        record.figure("bench_checks", "; ".join(tb_outbuf.failures), "none failed", False)


def ring(record):
    import osc

    name = record.crossing
    vdd = float(corner.setting(name)["vdd"])
    workdir = os.path.join(ROOT, "build", "runs", "osc", name)
    corner.prepare(workdir, name, RING_CELLS)
    bench = osc.Bench(os.path.join(workdir, "header.spice"), os.path.join(workdir, "netlist.spice"),
                      workdir, name, vdd)
    try:
        known = {band: found for (band, _, _), found in bench.frame().items()}
        segments = [(band, vctrl, 0, bench.estimate(known, band)) for vctrl in (bench.low, bench.high)
                    for band in REACH_BANDS]
        sweep = bench.sweep("reach", segments, REACH_SETTLE)
        low = [sweep[(band, bench.low, 0)][0] for band in REACH_BANDS]
        high = [sweep[(band, bench.high, 0)][0] for band in REACH_BANDS]
        record.at_most("f_low_ghz", min(low) / 1e9, 3.5, "GHz")
        record.at_least("f_high_ghz", max(high) / 1e9, 4.5, "GHz")
        for first in (0, 2):
            overlap, _ = osc.worst_overlap(low[first:first + 2], high[first:first + 2])
            pair = f"{REACH_BANDS[first]}_{REACH_BANDS[first + 1]}"
            record.at_least(f"overlap_{pair}_pct", overlap, 20, "%")
    except osc.BenchError as error:
        raise RuntimeError(str(error)) from None

    # every start runs even when one before it failed
    for band, latched in [(band, True) for band in LATCHED_BANDS] + [(band, False) for band in RAMP_BANDS]:
        how = "latched" if latched else "ramp"
        try:
            found, started, _, _ = bench.startup(band, latched, sweep[(band, bench.low, 0)][0])
        except osc.BenchError as error:
            record.figure(f"start_{how}_band{band}_ghz", None, "full swing in its window", False, "GHz")
            record.figure(f"start_{how}_band{band}_error", str(error))
            continue
        record.figure(f"start_{how}_band{band}_ghz", found / 1e9, "full swing in its window", True, "GHz")
        record.figure(f"start_{how}_band{band}_ns", started * 1e9, unit="ns")


BLOCKS = {
    "ring": ("ring, bank and varactors", "osc.py (bands 0, 1, 62, 63 and three starts)", ring),
    "bias": ("bias", "tb_bias.sp", bias),
    "filter": ("filter", "tb_filter.sp", filter_precharge),
    "detectors": ("pfd, refbuf and xorpd", "tb_pfd.sp", detectors),
    "lockind": ("lock indicator", "tb_lockind.py", lock_indicator),
    "divider": ("divider", "tb_div.sp (N = 16, 4 GHz)", divider),
    "pumps": ("hold pump beside the ring", "tb_pump_ring.sp", pump_ring),
    "outbuf": ("output buffer and duty detector", "tb_outbuf.py (4 GHz, codes 0, 16, 31, detector)",
               output_buffer),
}


def job(block, crossing):
    label, bench, function = BLOCKS[block]
    record = Record(label, bench, crossing)
    before = children_cpu()
    try:
        function(record)
    except (Exception, SystemExit) as error:
        # the block benches stop with SystemExit, which would otherwise take the worker and the pool down
        record.error = f"{type(error).__name__}: {error}"
        traceback.print_exc()
    record.cpu = children_cpu() - before
    return record.as_dict()


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+changes" if dirty else "") if result.returncode == 0 else "unknown"


def value_text(row):
    value = row["value"]
    if isinstance(value, float):
        return f"{value:.4g}"
    return "none" if value is None else str(value)


def table(results):
    lines = [f"{'block':32} {'crossing':16} {'figure':26} {'value':>10} {'limit':24} {'verdict':7} {'cpu_s':>7}"]
    for result in results:
        first = True
        rows = result["figures"] or [{"figure": "run", "value": None, "limit": "", "passed": False}]
        for row in rows:
            verdict = {True: "pass", False: "FAIL", None: ""}[row["passed"]]
            cpu = f"{result['cpu_s']:7.0f}" if first else ""
            lines.append(f"{result['block']:32} {result['crossing']:16} {row['figure']:26} {value_text(row):>10} "
                         f"{row['limit']:24} {verdict:7} {cpu}")
            first = False
        if result["error"]:
            lines.append(f"{'':32} {result['crossing']:16} error: {result['error']}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", help="run this crossing only (repeatable)")
    parser.add_argument("--block", action="append", choices=sorted(BLOCKS), help="run this block only (repeatable)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args()
    names = arguments.crossing or list(corner.crossings())
    for name in names:
        corner.setting(name)
    blocks = arguments.block or list(BLOCKS)

    # the ring runs are the longest, so they go first
    plan = [(block, name) for block in blocks for name in names]
    order = {key: index for index, key in enumerate(plan)}
    labels = {BLOCKS[block][0]: block for block in BLOCKS}
    revision = commit()
    os.makedirs(os.path.dirname(arguments.output), exist_ok=True)

    # the file is written after every run, so a crash keeps what finished
    def save(results, complete):
        results.sort(key=lambda result: order[(labels[result["block"]], result["crossing"])])
        summary = {"commit": revision, "kind": "schematic", "complete": complete,
                   "crossings": {name: corner.setting(name) for name in names},
                   "cpu_s": round(sum(result["cpu_s"] for result in results), 1), "runs": results}
        with open(arguments.output, "w") as handle:
            json.dump(summary, handle, indent=1)
        return summary

    results = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(job, block, name): (block, name) for block, name in plan}
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            print(f"crossings: {result['block']} at {result['crossing']}: {result['status']}, "
                  f"{result['cpu_s']:.0f} s cpu" + (f" ({result['error']})" if result["error"] else ""), flush=True)
            results.append(result)
            save(results, False)
    summary = save(results, True)
    print(table(results))
    failed = [result for result in results if result["status"] != "pass"]
    print(f"crossings: {len(results)} runs, {len(failed)} failed, {summary['cpu_s']:.0f} s cpu, "
          f"results in {os.path.relpath(arguments.output, ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
