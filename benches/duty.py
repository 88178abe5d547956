#!/usr/bin/env python3
"""Duty bench: phase buffers and duty detectors over mismatch seeds, trimmed by the logic's own search."""
import argparse
import json
import math
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.dirname(os.path.abspath(__file__))
for folder in (ROOT, BENCHES):
    if folder not in sys.path:
        sys.path.insert(0, folder)
import osc  # noqa: E402
import spicerun  # noqa: E402
from mismatch import SIGMA, Mismatch, NetlistError, ports, subcircuits  # noqa: E402
from model import edges  # noqa: E402

TARGET = 4.0e9
RANGE_TARGETS = {14: 3.5e9, 18: 4.5e9}
SEEDS = tuple(range(1, 21))
PHASE_NODES = osc.PHASE_NODES
CODES = 32

# ring run
RING_BANDS = (16, 32, 48)
RING_GUESS = 2.5e9
RING_SETTLE = 4e-9
RING_PERIODS = 4
RING_TOLERANCE = 0.03
RING_DRIFT = 0.005

# The ring's edges drive the buffers as a sum of harmonics, because ngspice puts a time point on every
# corner of a PWL source and those corners set the step of every buffer run.
# The sharper edges at ff_cold need about 40.
SAMPLES = 1024
HARMONICS = 24
MOST_HARMONICS = 64
HARMONIC_ERROR = 3e-3

# buffer runs, in periods of the target
SETTLE_PERIODS = 2
AVERAGE_PERIODS = 2
DECISION_STEP = 2e-12
FINAL_STEP = 1e-12

# detector offset runs
OFFSET_RANGE = 0.016
OFFSET_STEPS = 8
# dd_clk comes from a ramp through a resistor with about the 180 ps edge that ctrlbuf's HB1xp67 gives the
# four detectors at tt. The kit buffer itself left the offset runs without an operating point at ff_cold
# (singular matrix in its input network).
CLOCK_START = 60e-12
CLOCK_EDGE = 220e-12
CLOCK_SOURCE = 1e3
DECISION_WAIT = 0.35e-9
OFFSET_STEP = 2e-12

# A phase whose search ends at a code limit has no trimmed duty, so it counts as the full 50%.
FAILED_ERROR_PCT = 50.0


class BenchError(Exception):
    pass


# measurements

def _waveform(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.ndim != 1 or time.size != wave.size or time.size < 2:
        raise ValueError("time and wave must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("the waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, wave


def average_over_periods(time, wave, start, period, count):
    """Mean of wave over count whole periods from start."""
    time, wave = _waveform(time, wave)
    if not (period > 0 and count >= 1 and int(count) == count):
        raise ValueError("period must be positive and count a positive whole number")
    end = start + count * period
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise ValueError(f"the waveform spans {time[0]:.4e} to {time[-1]:.4e} s, not {start:.4e} to {end:.4e} s")
    end = min(end, time[-1])
    inside = (time > start) & (time < end)
    span = np.concatenate([[start], time[inside], [end]])
    return float(np.trapezoid(np.interp(span, time, wave), span) / (end - start))


def duty_over_periods(time, wave, level, start, count):
    """Duty in percent over the first count whole periods, rise to rise, after start."""
    time, wave = _waveform(time, wave)
    rises = edges.crossings(time, wave, level, rising=True)
    falls = edges.crossings(time, wave, level, rising=False)
    rises = rises[rises >= start]
    if rises.size < count + 1:
        raise ValueError(f"{rises.size} rising edges after {start:.4e} s, {count + 1} needed")
    rises = rises[:count + 1]
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != count:
        raise ValueError(f"{falls.size} falling edges in {count} periods")
    return edges.duty_pct(rises, falls)


def worst_error(duties):
    """Largest |duty - 50| in percent and its key, from a mapping of key to duty."""
    if not duties:
        raise ValueError("no duty values")
    worst = None
    for key, duty in duties.items():
        if duty is None or not math.isfinite(duty):
            raise ValueError(f"{key}: duty is {duty}")
        error = abs(duty - 50.0)
        if worst is None or error > worst[0]:
            worst = (error, key)
    return worst


def trimmed_error(duties, codes):
    """Worst duty error in percent over seeds and phases, with every phase whose code ends at a limit
    counted as FAILED_ERROR_PCT; returns it with the worst measured error, its key and the failed keys."""
    if set(duties) != set(codes):
        raise ValueError("duties and codes name different phases")
    measured, key = worst_error(duties)
    failures = sorted(key for key, code in codes.items() if code in (0, CODES - 1))
    error = FAILED_ERROR_PCT if failures else measured
    return error, measured, key, failures


def offset_search(decide, count, low, high, steps):
    """Input offsets of count comparators by bisection between low and high.

    decide(levels) takes one level for each comparator and returns, for each, whether it calls the
    input above its reference. Every comparator must call low below and high above.
    """
    if not (low < high and steps >= 1):
        raise ValueError("need low < high and at least one step")
    for level, wanted in ((low, False), (high, True)):
        calls = list(decide([level] * count))
        if len(calls) != count:
            raise ValueError(f"{len(calls)} decisions for {count} comparators")
        wrong = [index for index, call in enumerate(calls) if bool(call) != wanted]
        if wrong:
            side = "above" if wanted is False else "below"
            raise ValueError(f"comparators {wrong} call {level * 1e3:+.2f} mV {side} their reference, "
                             f"so their offsets lie outside {low * 1e3:+.1f} to {high * 1e3:+.1f} mV")
    lows, highs = [low] * count, [high] * count
    for _ in range(steps):
        middles = [(a + b) / 2 for a, b in zip(lows, highs)]
        calls = list(decide(middles))
        if len(calls) != count:
            raise ValueError(f"{len(calls)} decisions for {count} comparators")
        for index, call in enumerate(calls):
            if call:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    return [(a + b) / 2 for a, b in zip(lows, highs)]


def trim_steps(duties):
    """Largest step between adjacent codes and the range below and above 50%, all in percent."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size < 2 or not np.all(np.isfinite(duties)):
        raise ValueError("need a finite duty for each of at least two codes")
    step = np.diff(duties)
    if np.any(step <= 0):
        raise ValueError(f"duty does not rise with the code at code {int(np.argmax(step <= 0))}")
    return float(np.max(step)), float(duties[0] - 50.0), float(duties[-1] - 50.0)


# ring edges

class RingEdges:
    """One period of each phase node's waveform from the ring run, on a time axis scaled to a target."""

    def __init__(self, period, frequency, band, waves):
        self.period = period
        self.frequency = frequency
        self.band = band
        self.waves = waves

    def source(self, name, net, node):
        """A B source on net that repeats the node's period from time zero."""
        time, wave = self.waves[node]
        if time.size != SAMPLES or time[0] != 0.0:
            raise BenchError(f"{node}: the ring period is not held as {SAMPLES} uniform samples")
        for count in range(HARMONICS, MOST_HARMONICS + 1, 8):
            mean, amplitudes, angles = harmonics(wave, count)
            error = np.max(np.abs(from_harmonics(time / self.period, mean, amplitudes, angles) - wave))
            if error <= HARMONIC_ERROR:
                break
        else:
            raise BenchError(f"{node}: {MOST_HARMONICS} harmonics leave {error * 1e3:.1f} mV of the ring's wave")
        omega = 2 * np.pi / self.period
        terms = [f"{amplitude:.6g}*cos({order * omega:.8g}*time+{angle:.6f})"
                 for order, (amplitude, angle) in enumerate(zip(amplitudes, angles), start=1)]
        return [f"{name} {net} 0 V={mean:.6g}"] + [f"+ +{term}" for term in terms]

    def save(self, path):
        data = dict(period=self.period, frequency=self.frequency, band=self.band,
                    waves={node: [list(time), list(wave)] for node, (time, wave) in self.waves.items()})
        with open(path, "w") as handle:
            json.dump(data, handle)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        waves = {node: (np.array(time), np.array(wave)) for node, (time, wave) in data["waves"].items()}
        return cls(data["period"], data["frequency"], data["band"], waves)


def one_period(time, waves, start_node, period, start):
    """Each node over one ring period that starts just after a mid-swing rise of start_node."""
    wave = waves[start_node]
    middle = (wave.max() + wave.min()) / 2
    rises = edges.crossings(time, wave, middle, rising=True)
    rises = rises[rises > start]
    if rises.size < 2:
        raise BenchError("the ring run holds no whole period after its settling time")
    # the period starts an eighth after the rise, where no phase node sits near mid swing for the operating point
    begin = rises[0] + period / 8
    samples = np.linspace(0.0, period, SAMPLES, endpoint=False)
    return {node: (samples, np.interp(begin + samples, time, values)) for node, values in waves.items()}


def harmonics(wave, count):
    """Mean, amplitudes and phases of the first count harmonics of one period of uniform samples."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size <= 2 * count or not np.all(np.isfinite(wave)):
        raise ValueError(f"need more than {2 * count} finite samples of one period")
    spectrum = np.fft.rfft(wave) / wave.size
    return float(spectrum[0].real), 2 * np.abs(spectrum[1:count + 1]), np.angle(spectrum[1:count + 1])


def from_harmonics(fraction, mean, amplitudes, angles):
    """Wave at fractions of the period from its harmonics."""
    order = np.arange(1, len(amplitudes) + 1)
    fraction = np.asarray(fraction, dtype=float)[..., None]
    return mean + np.sum(amplitudes * np.cos(2 * np.pi * order * fraction + angles), axis=-1)


class Ring:
    """The ring in its place (osc bench circuit) at the band nearest a target, with the phase nodes kept."""

    def __init__(self, bench):
        self.bench = bench
        self.middle = bench.vdd / 2
        self.frame = None

    def choose_band(self, target):
        if self.frame is None:
            segments = [(band, self.middle, 0, RING_GUESS) for band in RING_BANDS]
            found = self.bench.sweep("ring_frame", segments, osc.FIRST_SETTLE, drift_limit=0.01)
            self.frame = {band: result for (band, _, _), result in found.items()}
        estimate = {band: osc.Bench.estimate(self.frame, band) for band in range(64)}
        return min(range(64), key=lambda band: abs(estimate[band] - target))

    def run(self, name, band, expected):
        bench = self.bench
        stop = RING_SETTLE + (RING_PERIODS + 1.5) / expected
        lines = bench.circuit(bench.logic([0.0], [band], [0]), bench.control([0.0], [self.middle]))
        initial = dict(osc.ring_instant(bench.vdd), **bench.floating())
        probes = list(PHASE_NODES)
        deck = [f"* duty bench, ring at band {band}"] + lines + [""]
        deck.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in initial.items()))
        deck += [f".nodeset v({node})={value:.6g}" for node, value in sorted(bench.bias_point().items())]
        deck += [
            ".options method=trap klu reltol=2e-3",
            f".tran {osc.TMAX:.4e} {stop:.6e} 0 {osc.TMAX:.4e}",
            ".save " + " ".join(f"v({node})" for node in probes),
            ".control",
            "option numdgt=12",
            "run",
            "rusage all",
            f"wrdata {name}.dat " + " ".join(f"v({node})" for node in probes),
            ".endc",
            ".end",
        ]
        time, columns, cpu = run_deck(bench.workdir, name, deck, probes, stop)
        bench.runs.append((name, {"cpu": cpu, "accepted": time.size}))
        return time, columns, cpu

    def edges_at(self, target, name):
        band = self.choose_band(target)
        expected = osc.Bench.estimate(self.frame, band)
        for attempt in range(2):
            time, waves, cpu = self.run(f"{name}_band{band}", band, expected)
            late = waves["p0"][time > RING_SETTLE]
            rises = edges.crossings(time, waves["p0"], float(late.max() + late.min()) / 2, rising=True)
            rises = rises[rises > RING_SETTLE]
            if rises.size < RING_PERIODS + 1:
                raise BenchError(f"{name}: {rises.size} ring periods after {RING_SETTLE * 1e9:.1f} ns at band {band}")
            periods = np.diff(rises[:RING_PERIODS + 1])
            drift = abs(periods[-1] / periods[0] - 1)
            if drift > RING_DRIFT:
                raise BenchError(f"{name}: the ring period still moves {100 * drift:.2f}% after its settling time")
            period = float(np.mean(periods))
            frequency = 1 / period
            if abs(frequency / target - 1) <= RING_TOLERANCE:
                break

            # the frame's estimate is taken to be off by the same factor at the neighbouring bands
            ratio = frequency / expected
            better = min(range(64), key=lambda code: abs(ratio * osc.Bench.estimate(self.frame, code)
                                                         - target))
            if attempt or better == band:
                raise BenchError(f"{name}: band {band} runs at {frequency / 1e9:.4f} GHz, more than "
                                 f"{100 * RING_TOLERANCE:.0f}% from {target / 1e9:.2f} GHz")
            print(f"{name}: band {band} runs at {frequency / 1e9:.4f} GHz, trying band {better}")
            band, expected = better, ratio * osc.Bench.estimate(self.frame, better)

        periods_of = one_period(time, waves, "p0", period, rises[0])
        scale = (1 / target) / period
        waves = {node: (sample * scale, wave) for node, (sample, wave) in periods_of.items()}
        print(f"{name}: band {band}, {frequency / 1e9:.4f} GHz, edges scaled by {scale:.4f} to "
              f"{target / 1e9:.2f} GHz, p0 swings {waves['p0'][1].min():.3f} to {waves['p0'][1].max():.3f} V, "
              f"{cpu:.1f} s cpu")
        return RingEdges(1 / target, frequency, band, waves)


# decks

def run_deck(workdir, name, deck, probes, stop):
    """Write and run one deck that writes its probes with wrdata; returns time, columns and CPU seconds."""
    path = os.path.join(workdir, f"{name}.sp")
    datafile = os.path.join(workdir, f"{name}.dat")
    log = os.path.join(workdir, f"{name}.log")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    if os.path.exists(datafile):
        os.remove(datafile)
    returncode, cpu = spicerun.ngspice(path, workdir, log)
    with open(log) as handle:
        text = handle.read()
    spicerun.measures(name, text, returncode, log)
    if not os.path.exists(datafile):
        raise BenchError(f"{name}: no waveform written, see {log}")
    try:
        time, columns = spicerun.read_columns(datafile, probes, stop)
    except ValueError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], {probe: column[keep] for probe, column in columns.items()}, cpu


def input_ladder(cells):
    """The passive network that the detector hangs on ph, as its own subcircuit dutydet_input (ph vss).

    The comparator sits behind this ladder and never reaches ph, while its devices and latch cells would
    double the cost of every buffer run, so buffer runs carry the ladder alone.
    """
    body = [line.split() for line in cells["dutydet"][1:-1] if line.split()]
    passives = [words for words in body if words[0][0].lower() in "rc"]
    reached, grown = {"ph"}, True
    while grown:
        grown = False
        for words in passives:
            if words[0][0].lower() == "r" and len({words[1], words[2]} & reached) == 1:
                reached |= {words[1], words[2]}
                grown = True
    lines = [" ".join(words) for words in passives
             if {words[1], words[2]} <= reached | {"vss"} and {words[1], words[2]} & reached]
    if not any(words[0][0].lower() == "r" and "ph" in words[1:3] for words in passives):
        raise BenchError("dutydet: no resistor on ph")
    return "\n".join([".subckt dutydet_input ph vss"] + lines + [".ends dutydet_input"])


def code_nets(code):
    return {f"t{bit}": "trim_hi" if code >> bit & 1 else "trim_lo" for bit in range(5)}


class Setup:
    """Header, netlist, corner and the mismatch copies of each seed."""

    def __init__(self, header, netlist, workdir, corner, vdd):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path} is missing")
        self.header, self.netlist, self.workdir = header, netlist, workdir
        self.corner, self.vdd = corner, vdd
        os.makedirs(workdir, exist_ok=True)
        with open(os.path.join(BENCHES, "spiceinit")) as source, \
                open(os.path.join(workdir, ".spiceinit"), "w") as target:
            target.write(source.read())
        with open(netlist) as handle:
            self.cells = subcircuits(handle.read())
        for cell, wanted in (("outbuf", ["p_in", "t0", "t1", "t2", "t3", "t4", "ph_out", "vdd", "vss"]),
                             ("dutydet", ["ph", "vref_duty", "clk", "dcomp", "vdd", "vss"])):
            if ports(self.cells, cell) != wanted:
                raise BenchError(f"{cell} has ports {' '.join(ports(self.cells, cell))}, the bench expects "
                                 f"{' '.join(wanted)}")

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                       os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
        except (KeyError, ValueError) as error:
            raise BenchError(f"environment: {error}") from error

    def to_plan(self):
        return dict(header=self.header, netlist=self.netlist, workdir=self.workdir, corner=self.corner,
                    vdd=self.vdd)

    @classmethod
    def from_plan(cls, plan):
        return cls(plan["header"], plan["netlist"], plan["workdir"], plan["corner"], plan["vdd"])

    def seed_cells(self, seed):
        """Mismatch copies of the four buffers and detectors of one seed; returns the file and device count."""
        mismatch = Mismatch(self.cells, seed)
        lines = [f"Xbuf{phase} p_in t0 t1 t2 t3 t4 ph vdd vss outbuf" for phase in range(4)]
        lines += [f"Xdet{phase} ph vref_duty clk dcomp vdd vss dutydet" for phase in range(4)]
        mismatch.top(lines)
        text = "\n\n".join(mismatch.copies) + "\n"
        path = os.path.join(self.workdir, f"seed{seed}_cells.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path, mismatch.devices

    def head(self, title, extra=()):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in extra]
        lines += ["", f"Vdd vdd 0 {self.vdd:.6g}"]
        return lines

    def vref(self):
        """vref_duty of the bias block at this corner."""
        lines = self.head("* duty bench, bias point")
        lines += ["Xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias", ".control", "op",
                  "print v(vref_duty)", ".endc", ".end"]
        path = os.path.join(self.workdir, "bias_point.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        log = os.path.join(self.workdir, "bias_point.log")
        returncode, cpu = spicerun.ngspice(path, self.workdir, log)
        with open(log) as handle:
            text = handle.read()
        found = re.search(r"^v\(vref_duty\)\s*=\s*([-+0-9.eE]+)", text, re.M)
        if returncode != 0 or not found or re.search(r"\berror\b", text, re.I):
            raise BenchError(f"no operating point of the bias block, see {log}")
        return float(found.group(1)), cpu


class Buffers:
    """Buffer transients of one corner: a phase at a trim code, or all four phases of a seed."""

    def __init__(self, setup, ring, vref):
        self.setup = setup
        self.ring = ring
        self.vref = vref
        self.runs = []
        self.ladder = input_ladder(setup.cells)
        self.ladder_nodes = sorted({word for line in self.ladder.splitlines()[1:-1] for word in line.split()[1:3]}
                                   - {"ph", "vss"})

    def deck(self, name, cells, phases, step):
        setup = self.setup
        vdd = setup.vdd
        period = self.ring.period
        stop = (SETTLE_PERIODS + AVERAGE_PERIODS + 0.5) * period
        lines = setup.head(f"* duty bench, {name}", [cells] if cells else [])
        lines += [f"Vsig vsig 0 {vdd / 2:.6g}", f"Vtrim_hi trim_hi 0 {vdd:.6g}", "Vtrim_lo trim_lo 0 0", ""]
        initial = []
        for label, node, code, buffer_cell in phases:
            nets = code_nets(code)
            lines += self.ring.source(f"Bin{label}", f"in{label}", node)
            lines += [f"Xbuf{label} in{label} " + " ".join(nets[f"t{bit}"] for bit in range(5))
                      + f" ph{label} vdd 0 {buffer_cell}",
                      f"Nadc{label} vsig ph{label} hold{label} 0 nmos_lvt l=20n nfin=32",
                      f"Csample{label} hold{label} 0 {{100f*cap_scale}}",
                      f"Xdet{label} ph{label} 0 dutydet_input"]
            lines += [f"Cwire_{net}{label} {net}{label} 0 {{1f*wire_scale}}" for net in ("in", "ph")]
            initial.append(f"v(hold{label})={vdd / 2:.5f}")
            # open trim switches leave their capacitors without a DC path
            initial += [f"v(xbuf{label}.c{bit})={vdd:.5f}" for bit in range(5) if code >> bit & 1]
            # the detector's average starts where it would sit after a long run
            initial += [f"v(xdet{label}.{node})={vdd / 2:.5f}" for node in self.ladder_nodes]
        lines += ["", self.ladder, ".ic " + " ".join(initial)]
        probes = [f"ph{label}" for label, *_ in phases]
        lines += [".options method=trap klu reltol=2e-3",
                  f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
                  ".save " + " ".join(f"v({probe})" for probe in probes),
                  ".control", "option numdgt=12", "run", "rusage all",
                  f"wrdata {name}.dat " + " ".join(f"v({probe})" for probe in probes),
                  ".endc", ".end"]
        time, columns, cpu = run_deck(setup.workdir, name, lines, probes, stop)
        self.runs.append((name, cpu))
        return time, columns, cpu

    def average(self, name, cells, phase, code):
        """Mean of one phase over whole periods at a trim code, in volts."""
        label = str(phase)
        time, columns, cpu = self.deck(name, cells, [(label, PHASE_NODES[phase], code, f"outbuf__xbuf{phase}")],
                                       DECISION_STEP)
        start = SETTLE_PERIODS * self.ring.period
        return average_over_periods(time, columns[f"ph{label}"], start, self.ring.period, AVERAGE_PERIODS), cpu

    def duties(self, name, cells, codes, buffer_cell="outbuf__xbuf{phase}"):
        """Duty of each phase from edges at vdd/2 over whole periods, each phase at its own code."""
        phases = [(str(phase), PHASE_NODES[phase % 4], code, buffer_cell.format(phase=phase % 4))
                  for phase, code in enumerate(codes)]
        time, columns, cpu = self.deck(name, cells, phases, FINAL_STEP)
        start = (SETTLE_PERIODS - 0.5) * self.ring.period
        result = []
        for label, *_ in phases:
            try:
                result.append(duty_over_periods(time, columns[f"ph{label}"], self.setup.vdd / 2, start,
                                                AVERAGE_PERIODS))
            except ValueError as error:
                raise BenchError(f"{name}: phase {label}: {error}") from None
        return result, cpu


class Detectors:
    """Offsets of the four detectors of a seed, from short runs with each average held at a level."""

    def __init__(self, setup, vref):
        self.setup = setup
        self.vref = vref
        self.runs = []

    def decide(self, seed, cells, offsets):
        setup = self.setup
        vdd = setup.vdd
        name = f"offset_seed{seed}_{len([run for run in self.runs if run[0].startswith(f'offset_seed{seed}_')])}"
        stop = CLOCK_START + CLOCK_EDGE + DECISION_WAIT
        lines = setup.head(f"* duty bench, {name}", [cells])
        lines += [f"Vref vref_duty 0 {self.vref:.6g}",
                  f"Vclk clk_source 0 PWL(0 0 {CLOCK_START:.4e} 0 {CLOCK_START + CLOCK_EDGE:.4e} {vdd:.6g})",
                  f"Rclk clk_source dd_clk {CLOCK_SOURCE:.4g}",
                  "Cwire_dd_clk dd_clk 0 {1f*wire_scale}", "Cwire_vref vref_duty 0 {1f*wire_scale}"]
        for phase, offset in enumerate(offsets):
            lines += [f"Vph{phase} ph{phase} 0 {self.vref + offset:.7f}",
                      f"Xdet{phase} ph{phase} vref_duty dd_clk dcomp{phase} vdd 0 dutydet__xdet{phase}",
                      f"Cwire_dcomp{phase} dcomp{phase} 0 {{1f*wire_scale}}"]
        # the output latch holds either state while the comparator is in reset, so its start is set
        lines.append(".ic " + " ".join(f"v(dcomp{phase})=0" for phase in range(4)))

        probes = [f"dcomp{phase}" for phase in range(4)]
        probes += [f"xdet{phase}.{node}" for phase in range(4) for node in ("on", "op")]
        lines += [".options method=trap klu",
                  f".tran {OFFSET_STEP:.3e} {stop:.6e} 0 {OFFSET_STEP:.3e}",
                  ".save " + " ".join(f"v({probe})" for probe in probes),
                  ".control", "option numdgt=12", "run", "rusage all",
                  f"wrdata {name}.dat " + " ".join(f"v({probe})" for probe in probes),
                  ".endc", ".end"]
        time, columns, cpu = run_deck(setup.workdir, name, lines, probes, stop)
        self.runs.append((name, cpu))
        calls = []
        for phase in range(4):
            dcomp = columns[f"dcomp{phase}"][-1]
            on, op = columns[f"xdet{phase}.on"][-1], columns[f"xdet{phase}.op"][-1]
            if abs(on - op) < vdd / 2 or min(dcomp, vdd - dcomp) > vdd / 4:
                raise BenchError(f"{name}: detector {phase} has not decided {DECISION_WAIT * 1e9:.1f} ns after "
                                 f"its clock (on {on:.3f} V, op {op:.3f} V, dcomp {dcomp:.3f} V)")
            above = dcomp > vdd / 2
            if above != (on < op):
                raise BenchError(f"{name}: detector {phase}'s latch disagrees with its comparator")
            calls.append(above)
        return calls

    def offsets(self, seed, cells):
        return offset_search(lambda levels: self.decide(seed, cells, levels), 4, -OFFSET_RANGE, OFFSET_RANGE,
                             OFFSET_STEPS)


# the trim search through the logic

class Decider:
    """Decisions of one seed's detectors at the codes the logic applies, each from its own buffer run."""

    def __init__(self, plan):
        self.setup = Setup.from_plan(plan)
        self.ring = RingEdges.load(plan["ring"])
        self.buffers = Buffers(self.setup, self.ring, plan["vref"])
        self.offsets = {int(seed): values for seed, values in plan["offsets"].items()}
        self.cells = {int(seed): path for seed, path in plan["cells"].items()}
        self.known = {}
        self.log = []

    def above(self, seed, phase, code):
        key = (seed, phase, code)
        if key not in self.known:
            name = f"decide_seed{seed}_phase{phase}_code{code}"
            average, cpu = self.buffers.average(name, self.cells[seed], phase, code)
            threshold = self.buffers.vref + self.offsets[seed][phase]
            self.known[key] = average > threshold
            self.log.append(dict(seed=seed, phase=phase, code=code, average=average, threshold=threshold,
                                 above=self.known[key], cpu=cpu))
        return self.known[key]

    def dcomp(self, seed, codes):
        return sum(1 << phase for phase, code in enumerate(codes) if self.above(seed, phase, code))


def trim_search(workdir, plan):
    """Run the logic's trim search in Icarus for every seed of the plan; returns a record per seed."""
    from cocotb_tools.runner import get_runner

    workdir = os.path.join(workdir, "logic")
    os.makedirs(workdir, exist_ok=True)
    plan_path = os.path.join(workdir, "plan.json")
    records_path = os.path.join(workdir, "records.jsonl")
    with open(plan_path, "w") as handle:
        json.dump(plan, handle, indent=1)
    with open(records_path, "w"):
        pass
    sources = [os.path.join(ROOT, "rtl", name) for name in ("pll_sync.sv", "pll_reset_sync.sv", "pll_core.sv")]
    tests = os.path.join(ROOT, "tests", "cocotb")
    for folder in (tests, ROOT, BENCHES):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pll_core", build_dir=os.path.join(workdir, "sim_build"),
                 timescale=("1ps", "1ps"), always=True, log_file=os.path.join(workdir, "build.log"))
    try:
        results = runner.test(test_module="duty_trim", hdl_toplevel="pll_core", test_dir=tests,
                              build_dir=os.path.join(workdir, "sim_build"),
                              results_xml=os.path.join(workdir, "results.xml"),
                              extra_env={"DUTY_BENCH_PLAN": plan_path, "DUTY_BENCH_RECORDS": records_path},
                              log_file=os.path.join(workdir, "sim.log"))
    except SystemExit as stop:
        raise BenchError(f"the simulator exited with {stop.code}, see {workdir}/sim.log") from None
    if not os.path.isfile(results):
        raise BenchError(f"no results from the simulator, see {workdir}/sim.log")
    records = {}
    with open(records_path) as handle:
        for line in handle:
            record = json.loads(line)
            records[record["seed"]] = record
    missing = [seed for seed in plan["seeds"] if seed not in records]
    if missing:
        raise BenchError(f"the trim search left no record for seeds {missing}, see {workdir}/sim.log")
    return records


# main

def corner_duty(setup, seeds):
    cpu = {}
    vref, cpu["bias"] = setup.vref()
    print(f"duty: corner {setup.corner}, vdd {setup.vdd:.3f} V, vref_duty {vref * 1e3:.2f} mV, "
          f"{len(seeds)} seeds, target {TARGET / 1e9:.2f} GHz")

    ring_bench = osc.Bench(setup.header, setup.netlist, setup.workdir, setup.corner, setup.vdd)
    ring = Ring(ring_bench).edges_at(TARGET, "ring_4.0g")
    ring_path = os.path.join(setup.workdir, "ring_4.0g.json")
    ring.save(ring_path)
    cpu["ring"] = sum(stats["cpu"] for _, stats in ring_bench.runs)

    detectors = Detectors(setup, vref)
    cells, offsets, devices = {}, {}, 0
    for seed in seeds:
        cells[seed], count = setup.seed_cells(seed)
        devices += count
        offsets[seed] = detectors.offsets(seed, cells[seed])
        print(f"seed {seed}: detector offsets " + " ".join(f"{value * 1e3:+.3f}" for value in offsets[seed])
              + " mV")
    cpu["offsets"] = sum(value for _, value in detectors.runs)
    flat = [value for values in offsets.values() for value in values]
    print(f"detector offsets: sigma {np.std(flat) * 1e3:.3f} mV, largest {max(map(abs, flat)) * 1e3:.3f} mV "
          f"over {len(flat)} detectors, {len(detectors.runs)} runs, {cpu['offsets']:.1f} s cpu")

    plan = dict(setup.to_plan(), ring=ring_path, vref=vref, seeds=list(seeds),
                offsets={str(seed): values for seed, values in offsets.items()},
                cells={str(seed): path for seed, path in cells.items()})
    records = trim_search(setup.workdir, plan)
    cpu["search"] = sum(entry["cpu"] for record in records.values() for entry in record["decisions"])
    runs = sum(len(record["decisions"]) for record in records.values())
    print(f"trim search: {runs} buffer runs, {cpu['search']:.1f} s cpu")

    buffers = Buffers(setup, ring, vref)
    duties, kept = {}, {}
    for seed in seeds:
        record = records[seed]
        codes = record["codes"]
        found, _ = buffers.duties(f"final_seed{seed}", cells[seed], codes)
        limits = [phase for phase, code in enumerate(codes) if code in (0, CODES - 1)]
        if bool(limits) != bool(record["trim_failed"]):
            raise BenchError(f"seed {seed}: codes {codes} but the logic's trim failed flag is {record['trim_failed']}")
        for phase, duty in enumerate(found):
            duties[(seed, phase)] = duty
            kept[(seed, phase)] = codes[phase]
        for phase in limits:
            print(f"seed {seed} phase {phase}: trim failed, the search ended at code {codes[phase]} "
                  f"with {found[phase]:.3f}% duty")
        print(f"seed {seed}: codes {codes}, duty " + " ".join(f"{duty:.3f}" for duty in found) + " %")
    cpu["final"] = sum(value for _, value in buffers.runs)

    error, measured, (worst_seed, worst_phase), failures = trimmed_error(duties, kept)
    print(f"worst measured duty error {measured:.3f}% at seed {worst_seed} phase {worst_phase}")
    print(f"mismatch: delvtrand sigma {SIGMA * 1e3:.0f} mV over the square root of the fin count, "
          f"Python random seeds {seeds[0]} to {seeds[-1]}, {devices} FinFETs drawn")
    whole = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
                for field in ("ru_utime", "ru_stime"))
    print("cpu: ngspice " + ", ".join(f"{part} {value:.0f} s" for part, value in cpu.items())
          + f", {sum(cpu.values()):.0f} s in all; {whole:.0f} s for the whole bench with Python and Icarus")
    print(f"trim_failures = {len(failures)}")
    print(f"error_pct = {error:.4f}")
    print(f"seeds = {len(seeds)}")
    print(f"vt_sigma_mv = {SIGMA * 1e3:.1f}")


def trim_range(setup):
    """Every code on nominal buffers at N = 14 and N = 18, driven by the ring's edges at each frequency."""
    vref, _ = setup.vref()
    ring_bench = osc.Bench(setup.header, setup.netlist, setup.workdir, setup.corner, setup.vdd)
    ring = Ring(ring_bench)
    figures = {}
    for n, target in RANGE_TARGETS.items():
        edges_at = ring.edges_at(target, f"ring_n{n}")
        buffers = Buffers(setup, edges_at, vref)
        codes = list(range(CODES))
        duties, cpu = buffers.duties(f"range_n{n}", None, codes, buffer_cell="outbuf")
        step, below, above = trim_steps(duties)
        figures[n] = (step, below, above)
        print(f"N = {n} ({target / 1e9:.2f} GHz): duty {duties[0]:.3f}% at code 0, {duties[16]:.3f}% at 16, "
              f"{duties[-1]:.3f}% at 31, largest step {step:.3f}%, {cpu:.0f} s cpu")
    cpu = sum(stats["cpu"] for _, stats in ring_bench.runs)
    print(f"ring runs: {cpu:.0f} s cpu")
    print(f"range_low_pct = {figures[14][1]:.3f}")
    print(f"range_high_pct = {figures[14][2]:.3f}")
    print(f"step_max_pct = {figures[18][0]:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", dest="range_corner", help="trim range and step at N = 14 and 18 at this corner")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first seeds only, while designing")
    options = parser.parse_args()
    if options.range_corner:
        import corner
        workdir = os.path.join(ROOT, "build", "runs", "duty_range", options.range_corner)
        corner.prepare(workdir, options.range_corner, ["outbuf", "dutydet", "ring", "bank", "bias"])
        vdd = corner.corners()[options.range_corner]["vdd"]
        setup = Setup(os.path.join(workdir, "header.spice"), os.path.join(workdir, "netlist.spice"), workdir,
                      options.range_corner, vdd)
        trim_range(setup)
    else:
        corner_duty(Setup.from_environment(), SEEDS[:options.seeds])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, ValueError, spicerun.RunError, osc.BenchError) as error:
        sys.exit(f"duty: {error}")
