#!/usr/bin/env python3
"""Drift after lock: the band held from a lock at tt, 0.7 V, 25 C while temperature and supply move.

The ring's tuning curve of the held band comes from transistor ring sweeps at tt process over a grid of
temperature and supply. The loop itself is the stepping model in hold, with the pumps and filter of
tests/cases/loop_tt.toml.
"""
import argparse
import concurrent.futures
import json
import os
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, ROOT)
import blocksim  # noqa: E402
import corner  # noqa: E402
import modelsim  # noqa: E402
from model import stepping  # noqa: E402
from model.parameters import hold_code  # noqa: E402

CELLS = ["ring", "bank", "outbuf", "bias"]
NOMINAL = (25.0, 0.7)
TEMPERATURES = (-40.0, 25.0, 125.0)
SUPPLIES = (0.665, 0.7, 0.735)
MARGIN = 0.2
NDIV = 16
TARGET = 4.0e9

# common control grid of the tuning curves; every sweep covers 0.1 V to vdd - 0.1 V
GRID = np.linspace(0.1, 0.565, 32)

# model run: lock, hold, then each leg at a rate far below the hold loop's bandwidth
ACQUIRE_CYCLES = 400
HOLD_CYCLES = 600
LEG_CYCLES = 20000
SLIP_DEGREES = 180.0
SETTLED_CYCLES = 1000

LEGS = {
    "cold": [NOMINAL, (-40.0, 0.7)],
    "hot": [NOMINAL, (125.0, 0.7)],
    "low supply": [NOMINAL, (25.0, 0.665)],
    "high supply": [NOMINAL, (25.0, 0.735)],
    "edge at 0.735 V": [NOMINAL, (-40.0, 0.735), (125.0, 0.735)],
    "edge at 125 C": [NOMINAL, (125.0, 0.735), (125.0, 0.665)],
    "edge at 0.665 V": [NOMINAL, (125.0, 0.665), (-40.0, 0.665)],
    "edge at -40 C": [NOMINAL, (-40.0, 0.665), (-40.0, 0.735)],
}


class DriftError(Exception):
    pass


# ring sweeps

def header_text(temperature, supply):
    lines = []
    for line in corner.header("tt").splitlines():
        if line.startswith(".temp"):
            line = f".temp {temperature:g}"
        elif line.startswith(".param vdd="):
            line = f".param vdd={supply:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def point_folder(workdir, temperature, supply):
    folder = os.path.join(workdir, f"t{temperature:g}_v{supply:g}")
    corner.prepare(folder, "tt", CELLS)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header_text(temperature, supply))
    return folder


def context(folder, supply):
    return {"header": os.path.join(folder, "header.spice"), "netlist": os.path.join(folder, "netlist.spice"),
            "workdir": folder, "vdd": supply, "cpu": 0.0}


def calibrate(workdir):
    """Band and vctrl for 4.0 GHz at the nominal point, from the loop bench's own preset search.

    The preset's sweep of the chosen band also serves as the nominal point of the grid.
    """
    folder = point_folder(os.path.join(workdir, "preset"), *NOMINAL)
    setting = context(folder, NOMINAL[1])
    found = blocksim.preset(setting)
    nominal = grid_point(folder, found["band"], *NOMINAL, found["curves"][found["band"]], 0.0)
    return found, setting["cpu"], nominal


def grid_point(folder, band, temperature, supply, curve, cpu):
    # The sweep's cubic turns over where the curve flattens near the top, so the grid takes local fits
    # to the sweep's own periods. A running maximum then removes the last few kHz of fit noise there.
    values, _ = modelsim.swept_points(folder, band, GRID)
    return {"temperature": temperature, "supply": supply, "grid_hz": list(np.maximum.accumulate(values)),
            "low": curve["low"], "high": curve["high"], "supply_a": curve["supply_a"], "cpu": cpu}


def sweep_point(workdir, band, temperature, supply):
    folder = point_folder(workdir, temperature, supply)
    setting = context(folder, supply)
    curve = blocksim.sweep_ring(setting, band)
    return grid_point(folder, band, temperature, supply, curve, setting["cpu"])


# tuning surface over the conditions

class Surface:
    """Frequency of the held band against vctrl at any temperature and supply, quadratic in both."""

    def __init__(self, points):
        self.temperatures = np.array(TEMPERATURES)
        self.supplies = np.array(SUPPLIES)
        self.values = np.zeros((len(TEMPERATURES), len(SUPPLIES), GRID.size))
        for point in points:
            i = TEMPERATURES.index(point["temperature"])
            j = SUPPLIES.index(point["supply"])
            if GRID[-1] > point["high"] + 1e-9:
                raise DriftError(f"the sweep at {point['temperature']:g} C, {point['supply']:g} V ends below "
                                 f"{GRID[-1]:.3f} V")
            self.values[i, j] = point["grid_hz"]

    @staticmethod
    def weights(x, nodes):
        return np.array([np.prod([(x - nodes[m]) / (nodes[k] - nodes[m]) for m in range(len(nodes)) if m != k])
                         for k in range(len(nodes))])

    def curve(self, temperature, supply):
        across = self.weights(temperature, self.temperatures)
        down = self.weights(supply, self.supplies)
        return np.tensordot(across, np.tensordot(self.values, down, axes=([1], [0])), axes=([0], [0]))

    def needed(self, temperature, supply):
        """vctrl at which the held band gives the target, or None when the curve does not reach it."""
        row = self.curve(temperature, supply)
        above = np.nonzero(row >= TARGET)[0]
        if above.size == 0 or above[0] == 0:
            return None
        k = above[0]
        return float(GRID[k - 1] + (TARGET - row[k - 1]) / (row[k] - row[k - 1]) * (GRID[k] - GRID[k - 1]))


# model run

def path_points(waypoints, cycles):
    """Temperature and supply at every cycle along straight lines between the waypoints."""
    points = []
    for start, end in zip(waypoints[:-1], waypoints[1:]):
        for k in range(cycles):
            share = (k + 1) / cycles
            points.append((start[0] + share * (end[0] - start[0]), start[1] + share * (end[1] - start[1])))
    return points


def run_leg(parameters, surface, band, vctrl, waypoints, cycles=LEG_CYCLES):
    """Lock at the first waypoint, then follow the others; returns one row per cycle after the lock."""
    loop = stepping.Loop(parameters, vctrl=vctrl)
    loop.tuning_v = list(GRID)
    loop.tuning_f[band] = list(surface.curve(*waypoints[0]))
    controls = stepping.Controls(band=band, n=NDIV, restart=False, en_strong=True, icp=hold_code(NDIV))
    period = loop.period
    for _ in range(ACQUIRE_CYCLES):
        loop.step(controls)
    controls.en_strong, controls.en_weak = False, True
    phase = []
    for _ in range(HOLD_CYCLES):
        phase += div_phase(loop, controls, period)
    if not phase or max(abs(value) for value in phase[-20:]) > 5.0:
        raise DriftError(f"the stepping model did not lock at {waypoints[0]} (last phase errors "
                         f"{[round(value, 2) for value in phase[-5:]]} degrees)")

    rows = []
    for temperature, supply in path_points(waypoints, cycles):
        loop.tuning_f[band] = list(surface.curve(temperature, supply))
        errors = div_phase(loop, controls, period)
        rows.append((temperature, supply, loop.vctrl, errors[-1] if errors else None))
    return rows


def div_phase(loop, controls, period):
    """Phase of div's rising edges inside one step, in degrees of the reference period, wrapped to +/-180."""
    start = loop.cycle * period
    edges = loop.step(controls)
    found = []
    for time, signal, level in edges:
        if signal == "div" and level:
            degrees = ((time - start) / period * 360 + 180) % 360 - 180
            found.append(degrees)
    return found


def window_exits(rows, start_inside=True):
    """Where vctrl leaves its window and comes back for good, and the phase slips, along one leg.

    Once vctrl is out of reach the XOR loop slips cycles and vctrl swings across the window edge, so a
    return counts only after SETTLED_CYCLES inside.
    """
    inside = np.array([MARGIN <= vctrl <= supply - MARGIN for _, supply, vctrl, _ in rows])
    events = []
    state = start_inside
    k = 0
    while k < len(rows):
        if state and not inside[k]:
            temperature, supply, vctrl, _ = rows[k]
            side = "below 0.2 V" if vctrl < MARGIN else "above vdd - 0.2 V"
            events.append({"temperature": temperature, "supply": supply, "vctrl": float(vctrl), "event": side})
            state = False
        elif not state and inside[k:k + SETTLED_CYCLES].all() and k + SETTLED_CYCLES <= len(rows):
            temperature, supply, vctrl, _ = rows[k]
            events.append({"temperature": temperature, "supply": supply, "vctrl": float(vctrl),
                           "event": "back inside"})
            state = True
        k += 1
    slips = 0
    previous = None
    for _, _, _, degrees in rows:
        if degrees is not None and previous is not None and abs(degrees - previous) > SLIP_DEGREES:
            slips += 1
        if degrees is not None:
            previous = degrees
    return events, slips


def describe(events):
    return "; ".join(f"{event['event']} at {event['temperature']:.1f} C, {event['supply']:.4f} V "
                     f"(vctrl {event['vctrl']:.3f} V)" for event in events) or "no crossing of the window edge"


def held_ranges(surface):
    """At each supply of the grid, the temperature range over which the held band reaches 4.0 GHz in the window."""
    temperatures = np.arange(-40.0, 125.5, 0.5)
    supplies = np.round(np.arange(0.665, 0.7351, 0.0025), 4)
    table = {}
    for supply in supplies:
        held = [t for t in temperatures
                if (v := surface.needed(t, supply)) is not None and MARGIN <= v <= supply - MARGIN]
        table[float(supply)] = (float(min(held)), float(max(held))) if held else None
    return table


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=os.path.join(ROOT, "build", "runs", "drift"))
    parser.add_argument("--output", default=os.path.join(ROOT, "build", "drift", "results.json"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cycles", type=int, default=LEG_CYCLES, help="reference cycles a leg between waypoints")
    arguments = parser.parse_args()
    sys.path.insert(0, BENCHES)
    import logic

    preset, preset_cpu, nominal = calibrate(arguments.workdir)
    band, vctrl = preset["band"], preset["vctrl"]
    print(f"drift: lock at tt, 0.7 V, 25 C on band {band} at vctrl {vctrl:.4f} V (ring sweeps, {preset_cpu:.0f} s cpu)")

    plan = [(t, v) for t in TEMPERATURES for v in SUPPLIES if (t, v) != NOMINAL]
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        points = [nominal] + list(pool.map(sweep_point, [arguments.workdir] * len(plan), [band] * len(plan),
                                           [t for t, _ in plan], [v for _, v in plan]))
    sweep_cpu = sum(point["cpu"] for point in points)
    surface = Surface(points)
    print(f"drift: band {band} swept at {len(points)} conditions ({sweep_cpu:.0f} s cpu)")
    print(f"  {'temp C':>7} {'vdd V':>6} {'f at 0.2 V':>11} {'f at vdd-0.2':>13} {'vctrl for 4 GHz':>16}")
    for point in points:
        row = np.interp([MARGIN, point["supply"] - MARGIN], GRID, point["grid_hz"]) / 1e9
        need = surface.needed(point["temperature"], point["supply"])
        print(f"  {point['temperature']:7.0f} {point['supply']:6.3f} {row[0]:11.4f} {row[1]:13.4f} "
              f"{'not reached' if need is None else f'{need:.4f} V':>16}")

    parameters, _ = logic.corner_parameters("tt")
    legs = {}
    for name, waypoints in LEGS.items():
        rows = run_leg(parameters, surface, band, vctrl, waypoints, arguments.cycles)
        events, slips = window_exits(rows)
        legs[name] = {"waypoints": waypoints, "events": events, "slips": slips,
                      "vctrl_range": [float(min(row[2] for row in rows)), float(max(row[2] for row in rows))]}
        print(f"drift: {name}: {describe(events)}; {slips} phase slips")
        if len(waypoints) > 2:
            edge = rows[-arguments.cycles:]
            first = edge[0]
            inside = [MARGIN <= vctrl <= supply - MARGIN for _, supply, vctrl, _ in edge]
            along, _ = window_exits(edge, start_inside=inside[0])
            legs[name]["edge"] = {"start_vctrl": float(first[2]), "inside_share": sum(inside) / len(inside),
                                  "events": along}
            print(f"  along the edge from {waypoints[-2]} to {waypoints[-1]}: vctrl {first[2]:.3f} V at the start "
                  f"({'inside' if inside[0] else 'outside'}), inside the window for {100 * sum(inside) / len(inside):.1f}% "
                  f"of the edge; {describe(along)}")

    ranges = held_ranges(surface)
    print("drift: temperature range held by one calibration (quasi-static, vctrl for 4.0 GHz inside the window)")
    for supply, span in ranges.items():
        print(f"  {supply:.4f} V: " + ("none" if span is None else f"{span[0]:.1f} to {span[1]:.1f} C"))
    supply_span = [s for s, span in ranges.items() if span and span[0] <= NOMINAL[0] <= span[1]]
    cold = legs["cold"]["events"]
    hot = legs["hot"]["events"]
    low = legs["low supply"]["events"]
    high = legs["high supply"]["events"]
    held = {
        "temperature_c": [cold[0]["temperature"] if cold else -40.0, hot[0]["temperature"] if hot else 125.0],
        "supply_v": [low[0]["supply"] if low else 0.665, high[0]["supply"] if high else 0.735],
        "supply_at_25c_quasi_static_v": [min(supply_span), max(supply_span)] if supply_span else None,
    }
    print(f"drift: one calibration holds {held['temperature_c'][0]:.1f} to {held['temperature_c'][1]:.1f} C at "
          f"0.7 V and {held['supply_v'][0]:.4f} to {held['supply_v'][1]:.4f} V at 25 C (stepping model)")

    whole = all(not leg["events"] for leg in legs.values())
    os.makedirs(os.path.dirname(arguments.output), exist_ok=True)
    with open(arguments.output, "w") as handle:
        json.dump({"commit": commit(), "kind": "stepping model on transistor ring sweeps (schematic), tt process",
                   "band": band, "vctrl_v": vctrl, "cpu_s": round(preset_cpu + sweep_cpu, 1), "held": held,
                   "legs": legs, "temperature_range_by_supply": {f"{s:.4f}": r for s, r in ranges.items()},
                   "points": points}, handle, indent=1)
    print(f"drift: {'holds' if whole else 'does not hold'} over the whole range; "
          f"results in {os.path.relpath(arguments.output, ROOT)}")
    return 0 if whole else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftError, blocksim.BlockError) as error:
        sys.exit(f"drift: {error}")
