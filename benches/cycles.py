#!/usr/bin/env python3
"""Ten reference cycles of the whole transistor PLL, started in lock in hold mode at N = 16 and 4.0 GHz."""
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import blocksim  # noqa: E402
import toplevel  # noqa: E402
from toplevel import FREF, NDIV, TARGET, TREF, RunFailed, edges  # noqa: E402

NAME = "ten-cycle run"
CYCLES = 10
# 3e-4 is 0.05 ring periods in ten reference periods
FREQUENCY_TOLERANCE = 3e-4
VCTRL_TRIES = 4
WINDOW_MARGIN = 0.2

REF_FIRST = 0.3e-9
# restart falls this long after the reference source's edge, about 20 ps after ref_i, as from a flop on ref_i
RELEASE_DELAY = 50e-12
ALIGN_TRIES = 3
ALIGN_TOLERANCE_DEG = 2.0
START_LIMIT_DEG = 10.0

OFFSET_DEG = 10.0
OFFSET_EDGE = CYCLES + 2
AFTER_CYCLES = 3
MEAN_CYCLES = 2
# the proportional step is about 2 mV a degree, and below this floor no sign is taken
STEP_FLOOR = 1e-3

PROBES = ["ph0", "ref_i", "div", "div_q", "xpll.vctrl", "xpll.xfilter.vz", "xpll.restart"]


def say(text):
    print(f"{NAME}: {text}", flush=True)


def reference(vdd, stop, offset=0.0, first=REF_FIRST):
    steps = [(first + (OFFSET_EDGE - 0.5) * TREF, offset)] if offset else []
    rises = toplevel.reference_rises(first, stop + TREF, steps)
    return toplevel.reference_points(rises, vdd, stop + TREF), rises


def preset(ring, sweep, vdd):
    """Band and vctrl from the ring sweeps, confirmed in the ring's own block run; returns them with the
    sweep's gain there."""
    band, vctrl = sweep["band"], sweep["vctrl"]
    curve = sweep["curves"][band]["frequency"]
    # The ring's own operating point is found at BAND_START only, so the first run is made there. The run
    # that moves to the swept band is as long as a first run, because the header's gate settles again
    # after a band move, with a time constant near 5 ns at ff_cold.
    if band != toplevel.BAND_START:
        ring.settled(toplevel.BAND_START, vctrl, first=True)
    known = []
    for _ in range(VCTRL_TRIES):
        found = ring.settled(band, vctrl, first=not known)
        known.append((vctrl, found))
        if abs(found / TARGET - 1) < FREQUENCY_TOLERANCE:
            break
        if len(known) > 1:
            (v0, f0), (v1, f1) = known[-2:]
            gain = (f1 - f0) / (v1 - v0)
        else:
            gain = np.polyval(np.polyder(curve), vctrl)
        vctrl += (TARGET - found) / gain
        if not WINDOW_MARGIN <= vctrl <= vdd - WINDOW_MARGIN:
            raise RunFailed(f"band {band} needs vctrl {vctrl:.3f} V for {TARGET / 1e9:.1f} GHz, "
                            f"outside the control window")
    else:
        raise RunFailed(f"the ring reached {found / 1e9:.5f} GHz at best, not {TARGET / 1e9:.1f} GHz "
                        f"within {FREQUENCY_TOLERANCE * 100:.2f}%")
    gain = np.polyval(np.polyder(curve), vctrl)
    if gain == 0:
        raise RunFailed(f"the ring does not tune at band {band}")
    say(f"preset band {band}, vctrl and C1 at {vctrl:.4f} V: ring {found / 1e9:.5f} GHz in its own block run, "
        f"{gain / 1e6:+.0f} MHz/V in the sweep")
    return band, vctrl, found, gain


def first_div_error(time, columns, vdd, release):
    """First div edge after the release against the nearest ref_i edge, in seconds, and both edges."""
    div = toplevel.rises(time, columns["div"], vdd, release)
    ref = toplevel.rises(time, columns["ref_i"], vdd)
    if div.size == 0 or ref.size == 0:
        raise RunFailed(f"no div edge after the release at {release * 1e9:.3f} ns")
    nearest = ref[np.argmin(np.abs(ref - div[0]))]
    return div[0] - nearest, div[0], nearest


def align(ring, band, vctrl, frequency, vdd):
    """Reference start and release that put the first div edge on a ref_i edge, from the preset ring state.

    The ring always starts from the snapshot at a rising edge of p0, because a snapshot taken part way
    through the cycle restarted the ring up to 0.7% fast. The reference and the release move instead.
    """
    period = 1 / frequency
    state = ring.state
    stop = REF_FIRST + TREF + 2e-9
    release = REF_FIRST + RELEASE_DELAY
    points, _ = reference(vdd, stop)
    _, time, columns, _ = ring.run(band, vctrl, stop, 0.0, release=release, reference=points, initial=state,
                                   steady=False)
    error, _, _ = first_div_error(time, columns, vdd, release)
    say(f"alignment: div {error * 1e12:+.1f} ps from ref_i with the reference at {REF_FIRST * 1e9:.3f} ns")

    # Nothing in the block couples the reference into the ring or the divider, so with the release kept
    # in place div comes at the same instant and only the reference moves onto it. The release then
    # stays within half a ring period of the edge that a flop on ref_i would give it.
    if abs(error) <= period / 2:
        say(f"alignment: reference {error * 1e12:+.1f} ps later, release kept at {release * 1e9:.3f} ns")
        return state, REF_FIRST + error, release

    # a later reference and release leave div where it was, unless the restart is then taken by the next
    # ring edge, which moves div by one ring period
    for shift in sorted((error, error - period, error + period), key=abs)[:ALIGN_TRIES]:
        first = REF_FIRST + shift % TREF
        points, _ = reference(vdd, stop, first=first)
        _, time, columns, _ = ring.run(band, vctrl, stop - REF_FIRST + first, 0.0, release=first + RELEASE_DELAY,
                                       reference=points, initial=state, steady=False)
        check, div_edge, ref_edge = first_div_error(time, columns, vdd, first + RELEASE_DELAY)
        divq = toplevel.rises(time, columns["div_q"], vdd, div_edge)
        quarter = (divq[0] - ref_edge - TREF / 4) / TREF * 360 if divq.size else float("nan")
        say(f"alignment: reference {shift * 1e12:+.1f} ps later, div {check * 1e12:+.1f} ps "
            f"({check / TREF * 360:+.2f} degrees) from ref_i, div_q {quarter:+.2f} degrees from the XOR's lock point")
        if abs(check / TREF * 360) <= ALIGN_TOLERANCE_DEG:
            return state, first, first + RELEASE_DELAY
    raise RunFailed(f"the first div edge stays {check / TREF * 360:+.1f} degrees from ref_i")


def cycle_means(time, value, bounds):
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return np.diff(np.interp(bounds, time, area)) / np.diff(bounds)


def ring_count(ring_edges, start, end):
    """Ring periods between two times, from edges interpolated linearly in between."""
    index = np.arange(ring_edges.size, dtype=float)
    if start < ring_edges[0] or end > ring_edges[-1]:
        raise RunFailed("the ring's edges do not span the counted reference periods")
    return float(np.interp(end, ring_edges, index) - np.interp(start, ring_edges, index))


def measure(time, columns, vdd, release, gain):
    ref = toplevel.rises(time, columns["ref_i"], vdd)
    ring = toplevel.rises(time, columns["ph0"], vdd)
    error, div_edge, ref_edge = first_div_error(time, columns, vdd, release)
    start_deg = error / TREF * 360
    divq = toplevel.rises(time, columns["div_q"], vdd, div_edge)
    quarter = (divq[0] - ref_edge - TREF / 4) / TREF * 360 if divq.size else float("nan")
    say(f"start phase error {start_deg:+.2f} degrees (div after ref_i is positive), "
        f"div_q {quarter:+.2f} degrees from the XOR's lock point")
    if abs(start_deg) > START_LIMIT_DEG:
        raise RunFailed(f"start phase error {start_deg:+.2f} degrees, beyond {START_LIMIT_DEG:.0f}")

    first = int(np.argmin(np.abs(ref - ref_edge)))
    window = ref[first:first + CYCLES + 1]
    if window.size != CYCLES + 1:
        raise RunFailed(f"{window.size - 1} reference periods after the start, {CYCLES} needed")
    count = ring_count(ring, window[0], window[-1])
    count_error = abs(count - CYCLES * NDIV)
    say(f"{count:.3f} ring periods in {CYCLES} reference periods, {CYCLES * NDIV} expected")

    inside = ring[(ring >= window[0]) & (ring <= window[-1])]
    spur = edges.spur_dbc(inside, FREF)
    span = (time >= window[0]) & (time <= window[-1])
    power = -np.trapezoid(columns["i(vdd)"][span], time[span]) / (window[-1] - window[0]) * vdd

    # cycle means of vctrl across the offset, which moves the reference edges earlier
    offset_edge = OFFSET_EDGE
    bounds = ref[offset_edge - MEAN_CYCLES:offset_edge + MEAN_CYCLES + 1]
    if bounds.size != 2 * MEAN_CYCLES + 1:
        raise RunFailed("too few reference cycles around the offset")
    means = cycle_means(time, columns["xpll.vctrl"], bounds)
    step = means[MEAN_CYCLES:].mean() - means[:MEAN_CYCLES].mean()
    # the ring must speed up when the reference moves earlier
    wanted = np.sign(gain)
    sign = 0 if abs(step) < STEP_FLOOR else int(np.sign(step) * wanted)
    say(f"cycle means of vctrl around the {OFFSET_DEG:.0f} degree offset: "
        + " ".join(f"{value * 1e3:.2f}" for value in means) + f" mV, step {step * 1e3:+.2f} mV")
    return {"count_error": count_error, "correction_sign": sign, "spur_dbc": spur, "power_mw": power * 1e3,
            "start_phase_deg": start_deg, "vctrl_step_mv": step * 1e3, "offset_deg": OFFSET_DEG,
            "offset_bounds": bounds, "offset_at": ref[offset_edge], "vctrl_means": means}


def whole(workdir, header, netlist, vdd, band, vctrl, state, first, release):
    stop = first + (OFFSET_EDGE + AFTER_CYCLES) * TREF + 0.5e-9
    points, _ = reference(vdd, stop, OFFSET_DEG / 360 * TREF, first)
    levels = toplevel.hold_levels(band)
    sources = [toplevel.control_source(net, vdd, level) for net, level in levels.items() if net != "restart_l"]
    sources.append(toplevel.control_source("restart_l", vdd, 1, [(release, 0)]))
    initial = dict(state)
    initial.update({"xpll.vctrl": vctrl, "xpll.xfilter.vz": vctrl})
    lines = toplevel.circuit(f"{NAME}, band {band}, vctrl {vctrl:.4f} V", header, netlist, toplevel.TOP, vdd,
                             points, sources, toplevel.top_instance(), initial=initial)
    vectors = [f"v({probe})" for probe in PROBES] + ["i(vdd)"]
    lines += toplevel.transient(stop, vectors) + toplevel.control("cycles.dat", vectors)
    time, columns, statistics = toplevel.simulate(workdir, "cycles", lines, "cycles.dat", stop)
    say(toplevel.statistics_line("whole deck", statistics, stop))
    return time, columns, statistics["cpu"]


def run(workdir, header, netlist, corner, vdd, sweep):
    """Preset, alignment and the whole deck at one corner from the ring sweeps' preset; returns the figures,
    or raises RunFailed."""
    say(f"corner {corner}, vdd {vdd:.3f} V, N {NDIV}, target {TARGET / 1e9:.1f} GHz")
    ring = toplevel.Ring(os.path.join(workdir, "ring"), header, netlist, vdd, say)
    band, vctrl, frequency, gain = preset(ring, sweep, vdd)
    state, first, release = align(ring, band, vctrl, frequency, vdd)
    say(f"ring block runs: {ring.count}, {ring.cpu:.0f} CPU s")
    time, columns, cpu = whole(workdir, header, netlist, vdd, band, vctrl, state, first, release)
    results = measure(time, columns, vdd, release, gain)
    results.update({"band": band, "vctrl_preset": vctrl, "cpu_s": ring.cpu + cpu})
    say(f"{ring.cpu + cpu:.0f} CPU s in all")
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    workdir = os.path.join(toplevel.ROOT, "build", "runs", "cycles", args.corner)
    header, netlist = toplevel.prepare(workdir, args.corner)
    vdd = toplevel.corner_vdd(args.corner)
    sweeps = os.path.join(workdir, "sweeps")
    os.makedirs(sweeps, exist_ok=True)
    with open(os.path.join(HERE, "spiceinit")) as source, open(os.path.join(sweeps, ".spiceinit"), "w") as target:
        target.write(source.read())
    context = {"header": header, "netlist": netlist, "workdir": sweeps, "vdd": vdd, "cpu": 0.0}
    try:
        sweep = blocksim.preset(context)
        results = run(workdir, header, netlist, args.corner, vdd, sweep)
    except (RunFailed, blocksim.BlockError) as error:
        say(f"failed: {error}")
        return 1
    for key in ("count_error", "correction_sign", "spur_dbc", "power_mw", "start_phase_deg"):
        print(f"{key} = {results[key]:.4f}" if isinstance(results[key], float) else f"{key} = {results[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
