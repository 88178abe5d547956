#!/usr/bin/env python3
"""Whole transistor lock run with the logic cosimulated, from the end of precharge through hold settling."""
import argparse
import glob
import os
import subprocess
import sys
import time as clock

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import toplevel  # noqa: E402
from toplevel import EDGE, FREF, NDIV, TREF, RunFailed, edges  # noqa: E402

NAME = "whole transistor run"
STEP_DEG = 20.0
RESET_RELEASE = 0.5e-9
RELEASE_EDGE = 3
# hold settled 525 ns after acquisition began in the behavioural run at tt, plus ten cycles and margin
STOP = 700e-9
SLICE = 20e-9
CHUNK = 20e-9
LAST_CYCLES = 10
SPUR_CYCLES = 16
LOGIC_DELAY = 20e-12

PROBES = ["ref_i", "ph0", "div", "div_q", "lock_ind", "lock", "hold_l", "xpll.en_strong", "xpll.en_weak",
          "xpll.restart", "xpll.vctrl", "xpll.xfilter.vz"]

LOGIC_INPUTS = ["ref_i", "rst_n", "div", "div_q", "lock_ind", "dcomp0", "dcomp1", "dcomp2", "dcomp3",
                "band_override"] + [f"band_value{i}" for i in range(6)] + [f"ndiv{i}" for i in range(5)]
LOGIC_OUTPUTS = [f"band{i}_l" for i in range(6)] + [f"n{i}_l" for i in range(5)] + [
    "restart_l", "pre_l", "en_strong_l", "en_weak_l", "icp0_l", "icp1_l", "icp2_l", "lock_l", "hold_l", "dd_clk_l"]


def say(text, log=None):
    line = f"{NAME}: {text}"
    print(line, flush=True)
    if log:
        with open(log, "a") as handle:
            handle.write(line + "\n")


def reset_levels(band, ndiv=NDIV):
    """What the logic drives in reset with the band overridden: the band itself, restart on, precharge off."""
    levels = toplevel.bits("band", band, 6)
    levels.update(toplevel.bits("n", ndiv, 5))
    levels.update(toplevel.bits("icp", toplevel.ICP_HOLD, 3))
    levels.update({"search_half_l": 0, "restart_l": 1, "pre_l": 0, "en_strong_l": 0, "en_weak_l": 0, "dd_clk_l": 0,
                   "lock_l": 0})
    return levels


def logic_lines(band, vdd):
    lines = [
        f".include {os.path.join(HERE, 'cosim.inc')}",
        f"Vrst rst_n 0 {toplevel.pwl([(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + EDGE, vdd)])}",
        f"Vband_override band_override 0 {vdd:.6g}",
        "* the overridden band skips the search, so search_half stays low",
        "Vsearch_half_l search_half_l 0 0",
    ]
    lines += [f"Vband_value{i} band_value{i} 0 {vdd * ((band >> i) & 1):.6g}" for i in range(6)]
    lines += [f"Vndiv{i} ndiv{i} 0 {vdd * ((NDIV >> i) & 1):.6g}" for i in range(5)]
    lines += toplevel.wrap("Xlogic", LOGIC_INPUTS + LOGIC_OUTPUTS + ["vdd", "vss", "pll_logic"], width=12)
    return lines


def deck(header, netlist, vdd, band, state, stop, shift, chunk):
    """The whole deck; the reference steps by shift at the first edge after the divider's release."""
    # the first reference edge comes at once, because the cosimulated logic holds its outputs low
    # until a clock edge with rst_n low applies its reset
    release = RELEASE_EDGE * TREF
    rises = toplevel.reference_rises(1e-12, stop + TREF, [(release + TREF / 2, shift)])
    reference = toplevel.reference_points(rises, vdd, stop + TREF)
    # the filter as precharge leaves it, at the bias block's vmid
    vmid = state.get("xpll.vmid", vdd / 2)
    initial = dict(state)
    initial.update(toplevel.buffered(reset_levels(band), vdd))
    initial.update({"xpll.vctrl": vmid, "xpll.xfilter.vz": vmid})
    lines = toplevel.circuit(f"{NAME}, band {band}", header, netlist, toplevel.TOP, vdd, reference, [],
                             toplevel.top_instance(), initial=initial, logic=logic_lines(band, vdd))
    points = int(round(chunk / toplevel.TMAX))
    count = int(np.ceil(stop / chunk)) + 2
    lines += toplevel.transient(stop + 2 * chunk, [f"v({probe})" for probe in PROBES] + ["i(vdd)"])
    lines += chunked_control(stop, points, count)
    return lines


def chunked_control(stop, points, chunks):
    """Runs in chunks of a fixed number of time points, writing each chunk's probes, until time passes stop.

    A time condition (stop when, or the stop time itself) puts a breakpoint in the run, and the first
    slice stopped on a step of 2.5e-24 s at it, so chunks end on a count of points and the transient's
    own stop time lies beyond the last chunk. An aborted transient starts again from zero at the next
    resume, so the run quits unless time has advanced.
    """
    vectors = [f"v({probe})" for probe in PROBES] + ["i(vdd)"]
    names = [f"p{k}" for k in range(len(vectors))]
    lines = [".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12", "let first = 0", "let previous = -1"]
    for index in range(chunks):
        lines += ["delete all", f"stop after {points * (index + 1)}", "run" if index == 0 else "resume"]
        lines += [
            "let last = length(time) - 1",
            "let reached = time[last]",
            "if reached <= previous",
            f"  echo chunk {index} ended at $&reached, not after $&previous > stopped.txt",
            "  quit",
            "end",
            "setplot new",
            "let time = tran1.time[tran1.first,tran1.last]",
        ]
        lines += [f"let {name} = tran1.{vector}[tran1.first,tran1.last]" for name, vector in zip(names, vectors)]
        lines += [
            f"wrdata chunk{index:03d}.dat time " + " ".join(names),
            "setplot tran1",
            f"echo $&reached > chunk{index:03d}.ok",
            "let first = last + 1",
            "let previous = reached",
            f"if reached >= {stop:.9e}",
            "  rusage all",
            "  quit",
            "end",
        ]
    lines += [f"echo {chunks} chunks ended at $&reached, short of {stop:.6e} > stopped.txt", ".endc", ".end"]
    return lines


def read_chunks(workdir):
    """Time and probe columns of every finished chunk, in order."""
    parts = []
    for marker in sorted(glob.glob(os.path.join(workdir, "chunk*.ok"))):
        path = marker[:-3] + ".dat"
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[1] != len(PROBES) + 3 or names[0] != "time":
            raise RunFailed(f"{path}: {data.shape[1]} columns, {len(PROBES) + 3} expected")
        parts.append(data)
    if not parts:
        return None, None
    data = np.concatenate(parts)
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    data = data[keep]
    columns = {probe: data[:, 2 + k] for k, probe in enumerate(PROBES)}
    columns["i(vdd)"] = data[:, 2 + len(PROBES)]
    return data[:, 0], columns


def phase_error_deg(time, columns, vdd):
    """div behind ref_i at the last div edge, in degrees of the reference."""
    ref = toplevel.rises(time, columns["ref_i"], vdd)
    div = toplevel.rises(time, columns["div"], vdd)
    if ref.size == 0 or div.size == 0:
        return None
    nearest = ref[np.argmin(np.abs(ref - div[-1]))]
    return ((div[-1] - nearest) / TREF * 360 + 180) % 360 - 180


def cpu_of(pid):
    """User and system seconds of a running process, from /proc."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return None


def launch(workdir, name, lines, progress, vdd):
    """Run a chunked deck, printing a progress line per chunk; returns the CPU seconds."""
    for old in glob.glob(os.path.join(workdir, "chunk*")) + glob.glob(os.path.join(workdir, "stopped.txt")):
        os.remove(old)
    with open(os.path.join(workdir, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(HERE, "spiceinit")) as source, open(os.path.join(workdir, ".spiceinit"), "w") as target:
        target.write(source.read())
    if not os.path.exists(os.path.join(toplevel.COSIM, "pll_cosim.so")):
        raise RunFailed("build/cosim/pll_cosim.so is missing; run make cosim")
    environment = dict(os.environ, LD_LIBRARY_PATH=toplevel.COSIM)
    with open(os.path.join(workdir, f"{name}.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        say(f"{name}: ngspice pid {process.pid}", progress)
        seen, cpu = set(), 0.0
        while True:
            finished = process.poll() is not None
            for marker in sorted(glob.glob(os.path.join(workdir, "chunk*.ok"))):
                if marker in seen:
                    continue
                seen.add(marker)
                cpu = cpu_of(process.pid) or cpu
                time, columns = read_chunks(workdir)
                error = phase_error_deg(time, columns, vdd)
                say(f"{name}: {time[-1] * 1e9:7.1f} ns, {cpu:8.0f} CPU s, vctrl {columns['xpll.vctrl'][-1]:.4f} V, "
                    f"lock_ind {columns['lock_ind'][-1]:.3f} V, hold {columns['hold_l'][-1]:.2f} V, "
                    f"phase error " + ("none" if error is None else f"{error:+.1f} deg"), progress)
            if finished:
                break
            clock.sleep(5)
    return process.returncode


def check(workdir, name, stop):
    with open(os.path.join(workdir, f"{name}.log")) as handle:
        text = handle.read()
    toplevel.check_log(name, text, 0)
    stopped = os.path.join(workdir, "stopped.txt")
    if os.path.exists(stopped):
        with open(stopped) as handle:
            raise RunFailed(f"{name}: {handle.read().strip()} s")
    time, columns = read_chunks(workdir)
    if time is None or time[-1] < stop * (1 - 1e-6):
        reached = 0.0 if time is None else time[-1]
        raise RunFailed(f"{name}: the run stopped at {reached * 1e9:.3f} ns of {stop * 1e9:.1f} ns")
    found = toplevel.STATISTICS
    statistics = {key: (int(pattern.findall(text)[-1]) if pattern.findall(text) else None)
                  for key, pattern in found.items()}
    seconds = toplevel.TRANSIENT_SECONDS.findall(text)
    statistics["transient"] = float(seconds[-1]) if seconds else None
    return time, columns, statistics


def first_rise(time, value, vdd, after=0.0):
    found = toplevel.rises(time, value, vdd, after)
    return found[0] if found.size else None


def figures(time, columns, vdd, progress):
    half = vdd / 2
    ref = toplevel.rises(time, columns["ref_i"], vdd)
    out = toplevel.rises(time, columns["ph0"], vdd)
    div = toplevel.rises(time, columns["div"], vdd)
    ref = ref[ref < time[-1] - 2 / toplevel.TARGET]

    falls = edges.crossings(time, columns["xpll.restart"], half, rising=False)
    release = falls[0] if falls.size else None
    say("event: divider released at " + (f"{release * 1e9:.2f} ns" if release is not None else "never"), progress)
    if release is not None and div[div > release].size:
        first_div = div[div > release][0]
        nearest = ref[np.argmin(np.abs(ref - first_div))]
        say(f"event: first div edge {(first_div - nearest) * 1e12:+.0f} ps from ref_i "
            f"({(first_div - nearest) / TREF * 360:+.1f} degrees, div after ref is positive)", progress)
    for label, probe in (("lock_ind", "lock_ind"), ("handover", "hold_l"), ("lock flag", "lock")):
        when = first_rise(time, columns[probe], vdd, release or 0.0)
        say(f"event: {label} first high at " + (f"{when * 1e9:.1f} ns" if when is not None else "never"), progress)
    vc = columns["xpll.vctrl"]
    after = time > (release or 0.0)
    low, high = vc[after].min(), vc[after].max()
    inside = 0.2 <= low and high <= vdd - 0.2
    say(f"vctrl {low:.3f} to {high:.3f} V after the release, window 0.2 to {vdd - 0.2:.3f} V, "
        + ("inside" if inside else "outside"), progress)

    window = ref[-LAST_CYCLES - 1:]
    drift = edges.drift_ps(ref, out, cycles=LAST_CYCLES)
    last = time >= window[0]
    lock_flag = 1 if np.all(columns["lock"][last] > half) else 0
    spur = edges.spur_dbc(out[out >= ref[-SPUR_CYCLES - 1]], FREF)
    span = (time >= window[0]) & (time <= window[-1])
    power = -np.trapezoid(columns["i(vdd)"][span], time[span]) / (window[-1] - window[0]) * vdd
    return {"drift_ps": drift, "lock_flag": lock_flag, "spur_dbc": spur, "power_mw": power * 1e3}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--stop-ns", type=float, default=STOP * 1e9)
    parser.add_argument("--measure-only", action="store_true",
                        help="print the figures of the chunks already in the folder")
    args = parser.parse_args()
    workdir = os.path.abspath(args.out or os.path.join(toplevel.ROOT, "build", "lock_full", args.corner))
    os.makedirs(workdir, exist_ok=True)
    progress = os.path.join(workdir, "progress.log")
    vdd = toplevel.corner_vdd(args.corner)
    stop = args.stop_ns * 1e-9

    if args.measure_only:
        time, columns = read_chunks(os.path.join(workdir, "run"))
        if time is None:
            raise SystemExit(f"{NAME}: no finished chunk in {workdir}/run")
        say(f"figures to date, {time[-1] * 1e9:.1f} ns of {stop * 1e9:.0f} ns", progress)
        try:
            results = figures(time, columns, vdd, progress)
        except (ValueError, IndexError) as error:
            raise SystemExit(f"{NAME}: no figures from {time[-1] * 1e9:.1f} ns of data ({error})")
        for key, value in results.items():
            print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
        return 0

    if os.path.exists(progress):
        os.remove(progress)
    header, netlist = toplevel.prepare(workdir, args.corner)
    say(f"corner {args.corner}, vdd {vdd:.3f} V, N {NDIV}, stop {stop * 1e9:.0f} ns", progress)

    try:
        # band nearest 4 GHz at vmid, where precharge leaves vctrl
        ring = toplevel.Ring(os.path.join(workdir, "ring"), header, netlist, vdd, lambda text: say(text, progress))
        band, frequency, step = ring.nearest_band(vdd / 2)
        state = ring.state
        say(f"preset band {band}, ring {frequency / 1e9:.5f} GHz at vctrl {vdd / 2:.3f} V in its own block run, "
            f"{ring.cpu:.0f} CPU s", progress)

        # timed slice, which also finds the first div edge after the release
        slicedir = os.path.join(workdir, "slice")
        os.makedirs(slicedir, exist_ok=True)
        start = clock.time()
        before = os.times()
        launch(slicedir, "slice", deck(header, netlist, vdd, band, state, SLICE, 0.0, SLICE / 10),
                      progress, vdd)
        after = os.times()
        cpu = after.children_user - before.children_user + after.children_system - before.children_system
        time, columns, statistics = check(slicedir, "slice", SLICE)
        say(toplevel.statistics_line("slice", dict(statistics, cpu=cpu), time[-1])
            + f", {clock.time() - start:.0f} s wall", progress)
        ref = toplevel.rises(time, columns["ref_i"], vdd)
        div = toplevel.rises(time, columns["div"], vdd)
        release = RELEASE_EDGE * TREF
        following = div[div > release + 2 * LOGIC_DELAY]
        if following.size == 0:
            raise RunFailed(f"slice: no div edge after the release at {release * 1e9:.1f} ns")
        edge = ref[np.argmin(np.abs(ref - following[0]))]
        natural = (following[0] - edge) / TREF * 360
        shift = (STEP_DEG - natural) / 360 * TREF
        # keep the stepped edge clear of the fall before it
        shift = min((shift + TREF / 2) % TREF - TREF / 2, TREF / 2 - 3 * EDGE)
        say(f"slice: first div edge {natural:+.1f} degrees from ref_i; the reference steps by "
            f"{shift * 1e12:+.0f} ps after the release for a {STEP_DEG:.0f} degree error", progress)

        rundir = os.path.join(workdir, "run")
        os.makedirs(rundir, exist_ok=True)
        before = os.times()
        launch(rundir, "run", deck(header, netlist, vdd, band, state, stop, shift, CHUNK), progress, vdd)
        after = os.times()
        cpu = after.children_user - before.children_user + after.children_system - before.children_system
        time, columns, statistics = check(rundir, "run", stop)
        say(toplevel.statistics_line("run", dict(statistics, cpu=cpu), time[-1]), progress)
        results = figures(time, columns, vdd, progress)
    except (RunFailed, ValueError, IndexError) as error:
        say(f"failed: {error}", progress)
        return 1
    for key, value in results.items():
        line = f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}"
        print(line)
        with open(progress, "a") as handle:
            handle.write(line + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
