#!/usr/bin/env python3
"""Quadrature bench: ring, bank, varactors, the eight buffers and the ADC sampling switches over mismatch seeds."""
import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
from mismatch import SIGMA, Mismatch, NetlistError, instance, ports, subcircuits  # noqa: E402
from model import edges  # noqa: E402
from osc import BAND_SOURCE, MARGIN, TMAX, Bench, BenchError, phase_loads, ring_instant, pwl  # noqa: E402

TOP = os.path.join(ROOT, "circuits", "pll_top.sp")
TARGET = 4.0e9
SEEDS = 20
GROUP = 20
MID_CODE = 16
CODES = 32
PHASES = 4

# frame and tuning runs
# Band 32 comes first because KLU finds the ring's operating point there. The guesses only size the
# windows, so they sit below the slowest corner.
FRAME_BANDS = (32, 63)
FRAME_GUESS = (2.5e9, 3.0e9)
FRAME_SETTLE = 2e-9
TUNE_STEP = 0.1
TUNE_RUNS = 3
TUNE_DRIFT = 0.01

# The spacings reach their final values within the first nanosecond, though the header keeps the
# period creeping for several more. Each spacing is taken against the period of its own cycle, so that
# creep cancels. The 2 ps step scatters the fast falling edge by up to 1 ps from cycle to cycle, in a
# pattern that repeats with the period's phase on the time grid (every other cycle at ff_cold), so a
# seed's error is the mean over an even number of whole cycles, every one in its window and at least
# CYCLES. A spread beyond CYCLE_SPREAD means the ring has not settled.
SETTLE = 1.0e-9
CYCLES = 4
CYCLE_SPREAD = 2.0e-12

# The bias block's own mismatch moves the ring's header current, and with it the frequency, by more
# than 30% for a few seeds in 200 at tt and by half for seed 20 at ff_cold, so the measured window is
# sized for a ring at 0.45 of the target.
SLOWEST = 0.45

# Trim sweep of one phase buffer at the first seed. Every code gets its own copy of that buffer with the
# same draw, all driven by one period of its ring node from the seed's run, repeated. Copies in one run
# share the time grid, so their falling edges compare to well under the 0.1 ps a cycle that the ring
# deck scatters by on its 2 ps step.
SWEPT_PHASE = 0
SWEEP_REPEATS = 4
FALL_STEP_LIMIT = 0.1e-12


class QuadError(Exception):
    pass


# measurement

def falling_edges(time, value, level):
    found = edges.crossings(time, value, level, rising=False)
    if found.size == 0:
        raise QuadError("no falling edge")
    return found


def cycle_errors(edge_sets, begin=-np.inf, end=np.inf):
    """Spacing errors of every whole cycle that starts after begin and ends before end.

    A cycle runs from a falling edge of phase 0 through the next falling edges of phases 1, 2 and 3 to
    the next of phase 0. Row k of the result holds its four spacings less a quarter of its own period,
    in seconds; column j is the spacing from phase j to phase j + 1.
    """
    if len(edge_sets) != PHASES:
        raise QuadError(f"{PHASES} phases needed, {len(edge_sets)} given")
    phases = []
    for k, values in enumerate(edge_sets):
        array = np.asarray(values, dtype=float)
        if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
            raise QuadError(f"phase {k}: no ordered falling edges")
        phases.append(array)
    rows = []
    for chain in edges.phase_chains([phases[0][phases[0] > begin]] + phases[1:]):
        if chain[-1] > end:
            break
        spacing = np.diff(chain)
        rows.append(spacing - (chain[-1] - chain[0]) / 4)
    if not rows:
        raise QuadError("no whole cycle of four phases")
    return np.array(rows)


def seed_errors(rows, cycles, spread=CYCLE_SPREAD):
    """Mean error of each spacing over the last even number of rows, at least cycles of them.

    Fails when the rows disagree by more than spread.
    """
    if rows.shape[0] < cycles:
        raise QuadError(f"{rows.shape[0]} whole cycles, {cycles} needed")
    rows = rows[rows.shape[0] % 2:]
    moved = float(np.max(np.ptp(rows, axis=0)))
    if moved > spread:
        raise QuadError(f"the spacings move by {moved * 1e12:.3f} ps over the measured cycles")
    return rows.mean(axis=0)


def worst(errors):
    """Seed, spacing and value of the error of largest magnitude in {seed: four errors}."""
    if not errors:
        raise QuadError("no seed measured")
    found = None
    for seed, values in errors.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (PHASES,) or not np.all(np.isfinite(values)):
            raise QuadError(f"seed {seed}: four finite spacing errors needed")
        index = int(np.argmax(np.abs(values)))
        if found is None or abs(values[index]) > abs(found[2]):
            found = (seed, index, float(values[index]))
    return found


def largest_step(positions):
    """Largest move between adjacent codes of an edge position listed by code."""
    values = np.asarray(positions, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise QuadError("an edge position for every code is needed")
    steps = np.abs(np.diff(values))
    index = int(np.argmax(steps))
    return float(steps[index]), index


# product wiring

def buffer_taps(cells, path=TOP):
    """Ring port and output net of every outbuf instance in the top level, in the top's own order."""
    with open(path) as handle:
        top = subcircuits(handle.read())
    if "pll_top" not in top:
        raise QuadError(f"{path}: no subcircuit pll_top")
    ring_ports = ports(cells, "ring")
    buffer_ports = ports(cells, "outbuf")
    ring_net = {}
    taps = []
    for line in top["pll_top"][1:-1]:
        words = line.split()
        if not words or words[0][:1] not in "Xx":
            continue
        cell = words[-1].lower()
        nets = [word.lower() for word in words[1:-1]]
        if cell == "ring":
            ring_net = dict(zip(nets, ring_ports))
        elif cell == "outbuf":
            if len(nets) != len(buffer_ports):
                raise QuadError(f"{words[0]}: {len(nets)} nets for {len(buffer_ports)} outbuf ports")
            taps.append((words[0].lower(), dict(zip(buffer_ports, nets))))
    if not ring_net:
        raise QuadError(f"{path}: no ring instance")
    found = []
    for label, nets in taps:
        node = ring_net.get(nets["p_in"])
        if node is None or not re.fullmatch(r"p[0-7]", node):
            raise QuadError(f"{label}: input {nets['p_in']} is not a ring node")
        ties = {pin: nets[pin] for pin in ("t0", "t1", "t2", "t3", "t4")}
        if not set(ties.values()) <= {"trim_hi", "trim_lo"}:
            raise QuadError(f"{label}: trim inputs tied to {' '.join(ties.values())}, not to trim_hi and trim_lo")
        found.append((label, node, nets["ph_out"], ties))
    outputs = {output for _, _, output, _ in found}
    missing = [f"ph{k}" for k in range(PHASES) if f"ph{k}" not in outputs]
    if missing or len(found) != 8 or len({node for _, node, _, _ in found}) != 8:
        raise QuadError(f"{path}: eight buffers, one on each ring node, with outputs ph0 to ph3 are needed")
    return found


def vector(probe):
    return probe if "(" in probe else f"v({probe})"


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


class Quad:
    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.vdd
        self.cells = bench.cells
        self.taps = buffer_taps(self.cells)
        self.runs = []
        self.extra = ""

    # band and control voltage for the target

    def tune(self):
        """Band and vctrl for 4.0 GHz from a frame of two bands and runs of the chosen band across mid-window.

        The control voltage is interpolated between measured points only, because the tuning curve
        flattens towards the top of the window at ff_cold. A band that misses the target there is left
        for the one that the band step points to.
        """
        bench, middle = self.bench, self.vdd / 2
        frame = bench.sweep("frame", [(band, middle, 0, guess) for band, guess in zip(FRAME_BANDS, FRAME_GUESS)],
                            FRAME_SETTLE, drift_limit=TUNE_DRIFT)
        codes = np.array(FRAME_BANDS, dtype=float)
        periods = np.array([1 / frame[(band, middle, 0)][0] for band in FRAME_BANDS])
        fit = np.polyfit(codes, periods, 1)
        grid = np.arange(64)
        band = int(grid[np.argmin(np.abs(np.polyval(fit, grid) - 1 / TARGET))])
        step = -fit[0] / np.polyval(fit, band)

        levels = np.array([middle - TUNE_STEP, middle, middle + TUNE_STEP])
        if levels[0] < MARGIN or levels[-1] > self.vdd - MARGIN:
            raise QuadError(f"the tuning points {levels[0]:.3f} to {levels[-1]:.3f} V leave the control window")
        tried = []
        for attempt in range(TUNE_RUNS):
            found = bench.sweep(f"tune{attempt}", [(band, level, 0, 1 / np.polyval(fit, band)) for level in levels],
                                FRAME_SETTLE, drift_limit=TUNE_DRIFT)
            frequencies = np.array([found[(band, level, 0)][0] for level in levels])
            for level, frequency in zip(levels, frequencies):
                print(f"tune: band {band} at {level:.3f} V runs at {frequency / 1e9:.4f} GHz")
            if np.any(np.diff(frequencies) <= 0):
                raise QuadError(f"band {band} does not rise with vctrl around mid-window")
            tried.append(band)
            if frequencies[0] <= TARGET <= frequencies[-1]:
                break
            move = int(round(np.log(TARGET / frequencies[1]) / np.log(1 + step))) or int(np.sign(TARGET - frequencies[1]))
            band = int(np.clip(band + move, 0, 63))
            if band in tried:
                raise QuadError(f"no band puts {TARGET / 1e9} GHz within {TUNE_STEP} V of mid-window")
        else:
            raise QuadError(f"no band puts {TARGET / 1e9} GHz within {TUNE_STEP} V of mid-window "
                            f"in {TUNE_RUNS} runs")
        vctrl = float(np.interp(TARGET, frequencies, levels))
        gain = float(np.polyfit(levels, frequencies, 1)[0])
        print(f"tune: band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e6:.0f} MHz/V")
        self.runs += bench.runs
        bench.runs = []
        return band, vctrl

    # seed decks

    def circuit(self, band, vctrl):
        """The ring in its place with the product's own buffer taps, trim at the top level's mid code."""
        lines = [f".include {self.bench.header}", f".include {self.bench.netlist}", "",
                 f"Vdd vdd 0 {self.vdd:.6g}", "Vring vdd vdd_ring 0", ""]
        bias_nets = {"nbias": "nbias", "pbias": "pbias", "pring": "pring", "vmid": "vmid",
                     "vref_duty": "vref_duty", "pre": "0", "vdd": "vdd", "vss": "0"}
        lines += [instance(self.cells, "Xbias", "bias", bias_nets), ""]

        lines += ["* band code and control"]
        for bit in range(6):
            lines += [f"Vband{bit} band{bit}_l 0 {self.vdd * ((band >> bit) & 1):.6g}",
                      f"Rband{bit} band{bit}_l band{bit} {{{BAND_SOURCE}*res_scale}}"]
        lines += [f"Vctrl vsource 0 {vctrl:.6f}", "Rfilter vsource vctrl {50*res_scale}",
                  "Cfilter vctrl 0 {0.8p*cap_scale}", ""]

        ring_nets = {"vctrl": "vctrl", "half": "0", "pbias": "pring", "vdd": "vdd_ring", "vss": "0"}
        ring_nets.update({f"b{bit}": f"band{bit}" for bit in range(6)})
        ring_nets.update({f"p{k}": f"p{k}" for k in range(8)})
        lines += [instance(self.cells, "Xring", "ring", ring_nets), ""]

        lines += ["* buffers on the product's taps", f"Vtrim_hi trim_hi 0 {self.vdd:.6g}", "Vtrim_lo trim_lo 0 0"]
        for label, node, output, ties in self.taps:
            nets = dict(ties, p_in=node, ph_out=output, vdd="vdd", vss="0")
            lines.append(instance(self.cells, label, "outbuf", nets))

        lines += phase_loads(f"{self.vdd / 2:.6g}")

        wired = ([f"p{k}" for k in range(8)] + [output for _, _, output, _ in self.taps] + ["vctrl"]
                 + [f"band{bit}" for bit in range(6)] + ["nbias", "pbias", "pring", "vmid", "vref_duty"])
        lines += ["", "* wires between blocks"] + [f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in wired]
        return lines

    def initial(self):
        """Ring at one instant of its cycle, every trim capacitor behind an open switch at vdd, and the
        varactor gates near vbvar.

        All hold for the operating point only; at ff_cold Newton finds none while those capacitors float,
        and at tt none with the gates free.
        """
        state = ring_instant(self.vdd)
        state.update({node: value for node, value in self.bench.floating().items() if node.startswith("xring.")})
        for label, _, _, ties in self.taps:
            for bit in range(5):
                if ties[f"t{bit}"] == "trim_hi":
                    state[f"{label}.c{bit}"] = self.vdd
        for k in range(PHASES):
            state[f"hold{k}"] = self.vdd / 2
        return state

    def seed(self, seed, band, vctrl):
        """One seed's run: its four spacing errors, period, buffer power and the swept phase's ring node."""
        name = f"seed{seed}"
        measure_end = SETTLE + (CYCLES + 1.5) / (SLOWEST * TARGET)
        stop = measure_end

        draw = Mismatch(self.cells, seed)
        lines = draw.top(self.circuit(band, vctrl))
        cells = f"{name}_cells.spice"
        with open(os.path.join(self.bench.workdir, cells), "w") as handle:
            handle.write("\n\n".join(draw.copies) + "\n")
        lines.insert(2, f".include {cells}")

        probes = [f"ph{k}" for k in range(PHASES)]
        node = next(node for _, node, output, _ in self.taps if output == f"ph{SWEPT_PHASE}")
        time, columns = self.simulate(name, lines, self.initial(), stop, probes + [node, "i(vdd)", "i(vring)"])
        table = np.column_stack([time] + [columns[probe] for probe in probes])
        cpu = self.last_cpu

        level = self.vdd / 2
        try:
            falls = [falling_edges(time, table[:, k + 1], level) for k in range(PHASES)]
        except QuadError as error:
            raise QuadError(f"{name}: {error}") from None
        rows = cycle_errors(falls, SETTLE, measure_end)
        errors = seed_errors(rows, CYCLES)
        measured = np.diff(falls[0][(falls[0] > SETTLE) & (falls[0] < measure_end)])
        # ngspice gives a source's current flowing in at its positive node, so the supply delivers -i(vdd)
        # and the ring draws i(vring) of it
        inside = (time > SETTLE) & (time < measure_end)
        current = -columns["i(vdd)"][inside] - columns["i(vring)"][inside]
        rest = np.trapezoid(current, time[inside]) / np.ptp(time[inside]) * self.vdd
        result = {"errors": errors, "period": float(np.mean(measured)), "cpu": cpu, "devices": draw.devices,
                  "power": rest, "wave": last_period(time, columns[node], level, SETTLE)}
        return result

    def simulate(self, name, lines, initial, stop, probes):
        """One run at the fixed step; returns time and the probes' columns. Anything short of stop fails."""
        datafile = f"{name}.dat"
        deck = [f"* quadrature bench, {name}"] + lines + [""]
        deck.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in initial.items()))
        deck += [f".nodeset v({node})={value:.6g}" for node, value in sorted(self.bench.bias_point().items())]
        deck += [
            ".options method=trap klu reltol=2e-3",
            f".tran {TMAX:.4e} {stop:.6e} 0 {TMAX:.4e}",
            ".save " + " ".join(vector(probe) for probe in probes),
            ".control",
            "set wr_singlescale",
            "option numdgt=12",
            "run",
            "rusage all",
            f"wrdata {datafile} " + " ".join(vector(probe) for probe in probes),
            ".endc",
            ".end",
        ]
        path = os.path.join(self.bench.workdir, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(deck) + "\n")
        data = os.path.join(self.bench.workdir, datafile)
        if os.path.exists(data):
            os.remove(data)
        log = os.path.join(self.bench.workdir, f"{name}.log")
        returncode, cpu = spicerun.ngspice(path, self.bench.workdir, log)
        with open(log) as handle:
            text = handle.read()
        stops = [sign for sign in spicerun.STOPS + ("no convergence",) if sign in text]
        if returncode != 0 or stops or re.search(r"^\s*error\b", text, re.I | re.M):
            raise QuadError(f"{name}: ngspice failed (exit {returncode}), see {log}")
        if not os.path.exists(data):
            raise QuadError(f"{name}: no waveform written, see {log}")
        table = np.loadtxt(data, ndmin=2)
        if table.ndim != 2 or table.shape[1] != len(probes) + 1 or table.shape[0] < 2:
            raise QuadError(f"{name}: {data} does not hold the probes written")
        keep = np.concatenate([[True], np.diff(table[:, 0]) > 0])
        table = table[keep]
        if table[-1, 0] < stop * (1 - 1e-6):
            raise QuadError(f"{name}: the run stopped at {table[-1, 0] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
        self.runs.append((name, {"cpu": cpu}))
        self.last_cpu = cpu
        return table[:, 0], {probe: table[:, k + 1] for k, probe in enumerate(probes)}

    def sweep(self, seed, wave):
        """Falling edge and duty of the swept phase's buffer at every trim code, on its ring node's own edge."""
        begin, end, time, values = wave
        label = next(label for label, _, output, _ in self.taps if output == f"ph{SWEPT_PHASE}")
        draw = Mismatch(self.cells, seed)
        nets = {"p_in": "pin", "ph_out": "out", "vdd": "vdd", "vss": "0"}
        nets.update({f"t{bit}": "0" for bit in range(5)})
        copy = draw.instance(instance(self.cells, f"X{label}", "outbuf", nets), label).split()[-1]
        lines = [f".include {self.bench.header}", f".include {self.bench.netlist}"] + draw.copies + [
            f"Vdd vdd 0 {self.vdd:.6g}", periodic_source("Vin pin 0", wave, self.vdd / 2, SWEEP_REPEATS),
            f"Vsig vsig 0 {self.vdd / 2:.6g}"]
        initial = {}
        for code in range(CODES):
            ties = " ".join("vdd" if bit else "0" for bit in code_bits(code))
            lines += [f"Xcode{code} pin {ties} out{code} vdd 0 {copy}",
                      f"Nadc{code} vsig out{code} hold{code} 0 nmos_lvt l=20n nfin=32",
                      f"Csample{code} hold{code} 0 {{100f*cap_scale}}",
                      f"Cwire_out{code} out{code} 0 {{1f*wire_scale}}"]
            initial[f"hold{code}"] = self.vdd / 2
            initial.update({f"xcode{code}.c{bit}": self.vdd for bit, high in enumerate(code_bits(code)) if high})
        period = end - begin
        time, columns = self.simulate(f"seed{seed}_trim", lines, initial, SWEEP_REPEATS * period + 20e-12,
                                      [f"out{code}" for code in range(CODES)])
        falling, duty = [], []
        level = self.vdd / 2
        for code in range(CODES):
            column = columns[f"out{code}"]
            try:
                fall = falling_edges(time, column, level)[-1]
                rise = edges.crossings(time, column, level, rising=True)
                rise = rise[rise < fall][-1]
            except (QuadError, IndexError):
                raise QuadError(f"trim sweep: no whole cycle at code {code}") from None
            falling.append(fall)
            duty.append(100 * (fall - rise) / period)
        return np.array(falling), np.array(duty), self.last_cpu


def last_period(time, values, level, after):
    """The last whole period of a node between rising crossings of level after a time, and its samples."""
    rises = edges.crossings(time, values, level, rising=True)
    rises = rises[rises > after]
    if rises.size < 2:
        raise QuadError("the ring node has no whole period after settling")
    begin, end = rises[-2], rises[-1]
    inside = (time > begin) & (time < end)
    return begin, end, time[inside], values[inside]


def periodic_source(head, wave, level, repeats):
    """A PWL source that repeats one period of a node, starting 20 ps in on the level of its rising edge."""
    begin, end, time, values = wave
    period = end - begin
    points = [(0.0, level)]
    for cycle in range(repeats):
        shift = cycle * period - begin + 20e-12
        points += [(begin + shift, level)] + list(zip(time + shift, values))
    points.append((repeats * period + 20e-12, level))
    return f"{head} {pwl(points)}"


class Sensitivity:
    """Falling-edge shift of a phase buffer for one sigma on each of its FinFETs, driven by the ring's own edge.

    The ring's nominal run gives one period of the tapped node, which a PWL source repeats into one
    buffer copy per device, each loaded like a phase output.
    """

    def __init__(self, quad):
        self.quad = quad
        self.bench = quad.bench

    def ring_wave(self, band, vctrl, period):
        node = next(node for _, node, output, _ in self.quad.taps if output == "ph0")
        lines = self.quad.circuit(band, vctrl)
        time, columns = self.quad.simulate("nominal", lines, self.quad.initial(), SETTLE + 3 * period, [node])
        return last_period(time, columns[node], self.quad.vdd / 2, SETTLE)

    def deck(self, wave, repeats=4):
        body = self.bench.cells["outbuf"]
        devices = [k for k, line in enumerate(body) if line.split() and line.split()[0][:1] in "Nn"]
        lines = [f".include {self.bench.header}", f".include {self.bench.netlist}", "",
                 f"Vdd vdd 0 {self.quad.vdd:.6g}", periodic_source("Vin pin 0", wave, self.quad.vdd / 2, repeats),
                 f"Vsig vsig 0 {self.quad.vdd / 2:.6g}", "Vtrim_hi trim_hi 0 {vdd}", "Vtrim_lo trim_lo 0 0"]
        names = ["nominal"]
        copies = []
        for index in [None] + devices:
            tag = "nominal" if index is None else body[index].split()[0].lower()
            if index is not None:
                names.append(tag)
                found = re.search(r"\bnfin\s*=\s*(\S+)", body[index])
                code = body[index].partition(" $ ")[0].rstrip()
                copy = [f".subckt outbuf_{tag} " + " ".join(body[0].split()[2:])]
                copy += [code + f" delvtrand={{{SIGMA}/sqrt({found.group(1)})}}" if k == index else line
                         for k, line in enumerate(body[1:-1], start=1)]
                copies.append("\n".join(copy + [".ends"]))
            cell = "outbuf" if index is None else f"outbuf_{tag}"
            lines += [f"X{tag} pin trim_lo trim_lo trim_lo trim_lo trim_hi out_{tag} vdd 0 {cell}",
                      f"Nsw_{tag} vsig out_{tag} hold_{tag} 0 nmos_lvt l=20n nfin=32",
                      f"Csample_{tag} hold_{tag} 0 {{100f*cap_scale}}",
                      f"Cwire_{tag} out_{tag} 0 {{1f*wire_scale}}"]
        initial = {f"hold_{tag}": self.quad.vdd / 2 for tag in names}
        initial.update({f"x{tag}.c4": self.quad.vdd for tag in names})
        return copies + lines, names, initial, repeats * (wave[1] - wave[0]) + 20e-12

    def run(self, band, vctrl, period):
        wave = self.ring_wave(band, vctrl, period)
        lines, names, initial, stop = self.deck(wave)
        time, columns = self.quad.simulate("sensitivity", lines, initial, stop, [f"out_{tag}" for tag in names])
        last = {tag: falling_edges(time, columns[f"out_{tag}"], self.quad.vdd / 2)[-1] for tag in names}
        shifts = {tag: last[tag] - last["nominal"] for tag in names[1:]}
        return shifts, wave[1] - wave[0]


def run_seeds(quad, band, vctrl, seeds, sweep=True):
    errors, periods = {}, []
    sweep_result = None
    for seed in seeds:
        result = quad.seed(seed, band, vctrl)
        errors[seed] = result["errors"]
        periods.append(result["period"])
        shown = " ".join(f"{value * 1e12:+.3f}" for value in result["errors"])
        print(f"seed {seed}: period {result['period'] * 1e12:.2f} ps, spacing errors {shown} ps, "
              f"buffers and bias {result['power'] * 1e3:.2f} mW, {result['devices']} FinFETs drawn, "
              f"{result['cpu']:.1f} s cpu", flush=True)
        if sweep and seed == seeds[0]:
            sweep_result = quad.sweep(seed, result["wave"])
            print(f"trim sweep of ph{SWEPT_PHASE} at seed {seed}: {sweep_result[2]:.1f} s cpu", flush=True)
    return errors, periods, sweep_result


def frequency_spread(periods, nominal):
    """Lowest and highest seed frequency and their sigma, in percent off nominal."""
    periods = np.asarray(periods, dtype=float)
    if periods.size < 2 or not np.all(np.isfinite(periods)) or np.any(periods <= 0) or nominal <= 0:
        raise ValueError("need at least two positive seed periods and a positive nominal frequency")
    offsets = 100.0 * (1.0 / periods / nominal - 1.0)
    return float(offsets.min()), float(offsets.max()), float(offsets.std(ddof=1))


def report_spread(errors):
    table = np.array([errors[seed] for seed in sorted(errors)])
    if table.shape[0] < 2:
        return table
    for k in range(PHASES):
        print(f"spacing ph{k} to ph{(k + 1) % PHASES}: mean {table[:, k].mean() * 1e12:+.3f} ps, "
              f"sigma {table[:, k].std(ddof=1) * 1e12:.3f} ps")
    print(f"all spacings: sigma {table.std(ddof=1) * 1e12:.3f} ps about {table.mean() * 1e12:+.3f} ps")
    return table


def standalone(name):
    """A bench on the corner's header and the listed cells, as sign-off would give them, for long sweeps."""
    import corner

    if name not in corner.corners():
        raise QuadError(f"no corner {name}")
    workdir = os.path.join(ROOT, "build", "runs", "quad", name)
    corner.prepare(workdir, name, ["ring", "bank", "outbuf", "bias"])
    return Bench(os.path.join(workdir, "header.spice"), os.path.join(workdir, "netlist.spice"), workdir, name,
                 float(corner.corners()[name]["vdd"]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--no-sweep", dest="sweep", action="store_false")
    parser.add_argument("--corner", help="run outside sign-off, in build/runs/quad/CORNER")
    parser.add_argument("--sensitivity", action="store_true")
    parser.add_argument("--preset", nargs=2, type=float, metavar=("BAND", "VCTRL"))
    arguments = parser.parse_args()

    bench = standalone(arguments.corner) if arguments.corner else Bench.from_environment()
    quad = Quad(bench)
    taps = ", ".join(f"{output} on {node}" for _, node, output, _ in quad.taps)
    print(f"quad: corner {bench.corner}, vdd {bench.vdd:.3f} V, taps {taps}, maximum step {TMAX * 1e12:.0f} ps")
    print(f"mismatch: delvtrand sigma {SIGMA * 1e3:.0f} mV over the square root of the fin count, "
          f"Python random seeds {arguments.first} to {arguments.first + arguments.seeds - 1}")
    if arguments.preset:
        band, vctrl = int(arguments.preset[0]), arguments.preset[1]
        print(f"preset: band {band}, vctrl {vctrl:.4f} V")
    else:
        band, vctrl = quad.tune()
    if arguments.sensitivity:
        shifts, period = Sensitivity(quad).run(band, vctrl, 1 / TARGET)
        for tag, shift in sorted(shifts.items(), key=lambda item: -abs(item[1])):
            print(f"sensitivity: {tag} moves the falling edge {shift * 1e12:+.3f} ps for one sigma")
        total = np.sqrt(sum(shift ** 2 for shift in shifts.values()))
        print(f"sensitivity: falling-edge sigma {total * 1e12:.3f} ps for one buffer, ring period {period * 1e12:.2f} ps")
        return

    seeds = list(range(arguments.first, arguments.first + arguments.seeds))
    errors, periods, sweep = run_seeds(quad, band, vctrl, seeds, sweep=arguments.sweep)
    table = report_spread(errors)
    if len(periods) > 1:
        low, high, sigma = frequency_spread(periods, TARGET)
        print(f"ring frequency over {len(periods)} seeds before any retuning: {low:+.2f} to {high:+.2f}% "
              f"off {TARGET / 1e9:.1f} GHz, sigma {sigma:.2f}%")
    seed, index, value = worst(errors)
    print(f"worst: seed {seed}, spacing ph{index} to ph{(index + 1) % PHASES}, {value * 1e12:+.3f} ps; "
          f"ring {1e-9 / np.mean(periods):.4f} GHz on average")

    if sweep is not None:
        falling, duty, _ = sweep
        step, code = largest_step(falling)
        duty_step, duty_code = largest_step(duty)
        print(f"trim sweep of ph{SWEPT_PHASE} at seed {seeds[0]}: falling edge moves {step * 1e12:.4f} ps at most "
              f"(codes {code} to {code + 1}), duty {duty[0]:.2f} % at code 0, {duty[MID_CODE]:.2f} % at code "
              f"{MID_CODE}, {duty[-1]:.2f} % at code {CODES - 1}, largest duty step {duty_step:.3f} % "
              f"(codes {duty_code} to {duty_code + 1})")
        if step >= FALL_STEP_LIMIT:
            print(f"trim: the falling edge moves {step * 1e12:.3f} ps for one code, over the "
                  f"{FALL_STEP_LIMIT * 1e12:.1f} ps limit")

    if arguments.seeds > SEEDS:
        groups = [max(np.max(np.abs(table[k:k + GROUP]), axis=1)) for k in range(0, len(seeds) - GROUP + 1, GROUP)]
        print(f"groups of {GROUP}: worst {min(groups) * 1e12:.3f} to {max(groups) * 1e12:.3f} ps, "
              f"median {np.median(groups) * 1e12:.3f} ps over {len(groups)} groups")

    cpu = sum(stats["cpu"] for _, stats in quad.runs)
    print(f"cpu: {cpu:.0f} s in {len(quad.runs)} ngspice runs")
    print(f"spacing_error_ps = {abs(value) * 1e12:.4f}")
    print(f"seeds = {len(errors)}")
    print(f"vt_sigma_mv = {SIGMA * 1e3:.0f}")
    if sweep is not None:
        print(f"trim_fall_step_ps = {step * 1e12:.4f}")
        if step >= FALL_STEP_LIMIT:
            sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (QuadError, BenchError, NetlistError, ValueError, OSError) as error:
        sys.exit(f"quad: {error}")
