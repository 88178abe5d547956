#!/usr/bin/env python3
"""Oscillator bench: ring, bank, varactors and their buffer loads at one corner."""
import csv
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
from mismatch import SIGMA, Mismatch, NetlistError, instance, ports, subcircuits  # noqa: E402
from model import edges  # noqa: E402

# The kit's MOS capacitors (bank, varactors) stop a transient at a larger step.
TMAX = 2e-12
# vbvar above vdd/2: 0.27 of vdd from the ring's divider, 0.19 to 0.2 V over the corners
GATE_OFFSET = 0.2
MARGIN = 0.2
KVCO_STEP = 0.020

# bands that N = 14 to 18 use, by their frequency at mid control
CURVE_TARGETS = (3.5e9, 3.75e9, 4.0e9, 4.25e9, 4.5e9)
# inner points of their tuning curves, as fractions of the control window
CURVE_FRACTIONS = (1 / 3, 1 / 2, 2 / 3)

# segment timing, in ring periods of the expected frequency
PERIODS = 1.5
SETTLE = 0.2
SLACK = 0.06
FIRST_SETTLE = 2e-9
FRAME_SETTLE = 2e-9
LOGIC_EDGE = 20e-12
CONTROL_EDGE = 20e-12

# The varactor gates follow a vctrl step with a time constant of a few ns, so every step of vctrl
# waits this long, and the sweeps step vctrl as seldom as they can.
VCTRL_SETTLE = 3e-9
# A band read 0.2 periods after its change sits about 0.1% below one read after 1.5, which is nothing to
# the band rows but a third of a 20 mV Kvco step, so every point of a curve is read the slower way.
CURVE_SETTLE = 1.5

# The band nets are driven through 50 ohm, which settles band5 (about 2.3 pF of bank) within 0.6 ns.
# ctrlbuf's hold buffers slew that net at about 32 mV/ns and would add some 150 ns to the sweep.
BAND_SOURCE = 50
BIT_SETTLE = (0.04e-9, 0.05e-9, 0.08e-9, 0.15e-9, 0.3e-9, 0.6e-9)
HALF_SETTLE = 0.04e-9
BIT_TOLERANCE = 0.010
DRIFT_LIMIT = 1e-3

# start-up
SEED = 1
RAMP = 1e-9
# After a supply ramp the ring runs starved (about 0.5 mA) until the bias block has started and pring
# has pulled the header on, which took 16 ns at ff_cold, 28 ns at tt and 43 ns at ss_hot.
# A start ends once the differential swing passes vdd in both halves of the last measuring window,
# checked every CHUNK_POINTS time points, or fails at the end of its window.
LATCHED_WINDOW = 4e-9
RAMP_WINDOW = 60e-9
CHUNK_POINTS = 250
# The supply-ramp start waits for the bias block, so it runs at the slowest band only.
STARTS = ((0, True), (0, False), (63, True))
LATCHED = {"p0": 0, "p4": 0, "p1": 1, "p5": 1, "p2": 0, "p6": 0, "p3": 1, "p7": 1}

NODES = [f"p{k}" for k in range(8)]
PHASE_NODES = ("p0", "p2", "p4", "p6")
CLOCK_NODES = ("p1", "p3", "p5", "p7")

# The divider is left out; its clock inputs remain as gate loads on the clock buffers (c0 also
# clocks the first 2/3 cell).
DIVIDER_GATES = {"c0": (18, 16), "c1": (2, 2), "c2": (2, 2), "c3": (2, 2)}


class BenchError(Exception):
    pass


# measurements

def frequency_over(time, diff, current, start, end, periods=PERIODS, swing=0.0):
    """Frequency, mean current and drift over the first 2 x periods half cycles of diff after start.

    Both directions of zero crossing count, so a window needs only half a period of slack, and periods
    may be a whole number of half cycles. The drift is the relative change from the first whole period
    of the window to the last.
    """
    halves = int(round(2 * periods))
    if halves < 3:
        raise ValueError("a window needs at least three half cycles")
    rises = edges.crossings(time, diff, 0.0, rising=True)
    falls = edges.crossings(time, diff, 0.0, rising=False)
    cross = np.sort(np.concatenate([rises, falls]))
    cross = cross[(cross > start) & (cross < end)]
    if len(cross) < halves + 1:
        return None
    first, last = cross[0], cross[halves]
    inside = (time >= first) & (time <= last)
    if np.ptp(diff[inside]) < swing:
        return None
    span = np.concatenate([[first], time[inside], [last]])
    charge = np.trapezoid(np.interp(span, time, current), span)
    drift = (cross[halves] - cross[halves - 2]) / (cross[2] - cross[0]) - 1
    return halves / 2 / (last - first), charge / (last - first), drift


def worst_overlap(f_low, f_high):
    """Least overlap of adjacent bands in percent of the narrower band, and the lower band of that pair."""
    if len(f_low) != len(f_high) or len(f_low) < 2:
        raise ValueError("need both window ends of at least two bands")
    worst = None
    for k in range(len(f_low) - 1):
        width = min(f_high[k] - f_low[k], f_high[k + 1] - f_low[k + 1])
        if width <= 0:
            raise ValueError(f"band {k} or {k + 1} does not rise with the control voltage")
        overlap = 100.0 * (f_high[k] - f_low[k + 1]) / width
        if worst is None or overlap < worst[0]:
            worst = (overlap, k)
    return worst


def phase_loads(vsig):
    """The ADC sampling switches on ph0 to ph3 and the divider's clock gates on c0 to c3."""
    lines = ["", "* ADC sampling switches", f"Vsig vsig 0 {vsig}"]
    for k in range(4):
        lines += [f"Nadc{k} vsig ph{k} hold{k} 0 nmos_lvt l=20n nfin=32",
                  f"Csample{k} hold{k} 0 {{100f*cap_scale}}"]
    lines += ["", "* divider clock inputs"]
    for net, (pfins, nfins) in DIVIDER_GATES.items():
        lines += [f"Ndivp_{net} div_{net} {net} vdd vdd pmos_lvt l=20n nfin={pfins}",
                  f"Ndivn_{net} div_{net} {net} 0 0 nmos_lvt l=20n nfin={nfins}",
                  f"Cwire_div_{net} div_{net} 0 {{0.15f*wire_scale}}"]
    return lines


# stimuli

def ring_instant(vdd):
    """Ring nodes at one instant of the cycle, so the run leaves the symmetric operating point at once."""
    return {f"p{k}": vdd / 2 * (1 - np.cos(np.pi * k / 4)) for k in range(8)}


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(starts, values, edge):
    """PWL points for a value that takes values[i] from starts[i] on, with linear edges."""
    points = [(0.0, values[0])]
    for start, value, previous in zip(starts[1:], values[1:], values[:-1]):
        if value != previous:
            points += [(start, previous), (start + edge, value)]
    return points


class Run:
    """Waveforms and solver figures of one finished ngspice run."""

    def __init__(self, name, data, stats):
        self.name = name
        # points closer than the printed precision, as at source breakpoints, come out with equal times
        data = data[np.concatenate([[True], np.diff(data[:, 0]) > 0])]
        self.time, self.diff, self.current, self.vctrl = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
        self.logic = data[:, 4:11]
        self.stats = stats

    def logic_error(self, begin, end, code, half, vdd):
        """Largest distance of a band net's or the half net's mean over begin to end from its rail."""
        inside = (self.time >= begin) & (self.time <= end)
        target = np.array([vdd * ((code >> i) & 1) for i in range(6)] + [vdd * half])
        return float(np.max(np.abs(self.logic[inside].mean(axis=0) - target)))


PROBES = ["diff", "i(vring)", "v(vctrl)"] + [f"v(band{i})" for i in range(6)] + ["v(half)"]


class Bench:
    def __init__(self, header, netlist, workdir, corner, vdd):
        for path in [header, netlist]:
            if not os.path.isfile(path):
                raise BenchError(f"{path} is missing")
        self.header, self.netlist, self.workdir = header, netlist, workdir
        self.corner, self.vdd = corner, vdd
        os.makedirs(workdir, exist_ok=True)
        with open(os.path.join(ROOT, "benches", "spiceinit")) as source:
            init = source.read()
        with open(os.path.join(workdir, ".spiceinit"), "w") as target:
            target.write(init)
        self.cells = {}
        with open(netlist) as handle:
            self.cells.update(subcircuits(handle.read()))
        for cell, port in (("bias", "pring"), ("bias", "pre"), ("ring", "half")):
            if port not in ports(self.cells, cell):
                raise BenchError(f"the {cell} block has no {port} port")
        self.low = MARGIN
        self.high = vdd - MARGIN
        self.runs = []
        self.logic_errors = []
        self.bias_nodes = None

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                       os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
        except (KeyError, ValueError) as error:
            raise BenchError(f"environment: {error}") from error

    def floating(self):
        """Nodes that .ic holds for the operating point only.

        In the buffers, the trim capacitor behind its open switch and the node between the cut and
        pull-up devices have no DC path while the buffer's input is low. The varactor gates hang on
        vbvar through their resistors, and with them free Newton finds no operating point at tt and
        ff_cold. They are held near vbvar and reach it within the first settling time (0.6 ns time
        constant).
        """
        for node in ("c4", "um"):
            if not any(line.split()[1:2] == [node] for line in self.cells["outbuf"] if len(line.split()) > 1):
                raise BenchError(f"outbuf: no node {node}")
        held = {f"xbuf{ring[1:]}.{node}": self.vdd for ring in NODES for node in ("c4", "um")}
        gates = [line.split()[1] for line in self.cells["ring"] if line.split()[0].lower().startswith("rgate")]
        if len(gates) != len(NODES):
            raise BenchError(f"ring: {len(gates)} varactor gate resistors, not {len(NODES)}")
        held.update({f"xring.{gate}": self.vdd / 2 + GATE_OFFSET for gate in gates})
        return held

    def bias_point(self):
        """Operating point of the bias block alone, to guide the whole deck's operating point."""
        if self.bias_nodes is None:
            deck = ["* oscillator bench, bias point", f".include {self.header}", f".include {self.netlist}"]
            bias_nets = {"nbias": "nbias", "pbias": "pbias", "pring": "pring", "vmid": "vmid",
                         "vref_duty": "vref_duty", "pre": "0", "vdd": "vdd", "vss": "0"}
            deck += [f"Vdd vdd 0 {self.vdd:.6g}", instance(self.cells, "Xbias", "bias", bias_nets),
                     ".control", "op", "print all", ".endc", ".end"]
            with open(os.path.join(self.workdir, "bias_point.sp"), "w") as handle:
                handle.write("\n".join(deck) + "\n")
            result = subprocess.run(["ngspice", "-b", "bias_point.sp"], cwd=self.workdir,
                                    capture_output=True, text=True)
            values = {}
            for line in result.stdout.splitlines():
                found = re.match(r"^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if found:
                    values[found.group(1).lower()] = float(found.group(2))
            values.pop("vdd", None)
            if result.returncode != 0 or "Error" in result.stdout + result.stderr \
                    or not {"nbias", "pbias", "pring", "vmid"} <= set(values):
                raise BenchError("bias point: no operating point of the bias block, see bias_point.sp")
            self.bias_nodes = {name: value for name, value in values.items() if "#" not in name}
        return self.bias_nodes

    def circuit(self, logic, control, ramp=False):
        """The ring in its place: bias block, band buffers, eight output buffers and their loads."""
        def supply(value):
            return pwl([(0, 0), (RAMP, value)]) if ramp else f"{value:.6g}"

        lines = [
            f".include {self.header}",
            f".include {self.netlist}",
            "",
            f"Vdd vdd 0 {supply(self.vdd)}",
            "Vring vdd vdd_ring 0",
            "",
        ]

        # The product holds pre high from power-up, which bypasses the filter on pring, so a ramp start
        # does too. Every other run keeps pre low and starts from the operating point.
        lines += ["* precharge", f"Vpre pre 0 {supply(self.vdd) if ramp else 0}"]
        bias_nets = {"nbias": "nbias", "pbias": "pbias", "pring": "pring", "vmid": "vmid",
                     "vref_duty": "vref_duty", "pre": "pre", "vdd": "vdd", "vss": "0"}
        lines += [instance(self.cells, "Xbias", "bias", bias_nets), ""]

        lines += ["* band code, search_half and trim ties"] + logic
        lines += [f"Rband{i} band{i}_l band{i} {{{BAND_SOURCE}*res_scale}}" for i in range(6)]
        lines += [f"Rhalf half_l half {{{BAND_SOURCE}*res_scale}}"]
        lines += [f"Vtrim_hi trim_hi 0 {supply(self.vdd)}", "Vtrim_lo trim_lo 0 0", ""]

        lines += ["* control through the filter's shunt capacitor"] + control
        lines += ["Cfilter vctrl 0 {0.8p*cap_scale}", ""]

        ring_nets = {"vctrl": "vctrl", "half": "half", "pbias": "pring", "vdd": "vdd_ring", "vss": "0"}
        ring_nets.update({f"b{i}": f"band{i}" for i in range(6)})
        ring_nets.update({node: node for node in NODES})
        lines += [instance(self.cells, "Xring", "ring", ring_nets), ""]

        lines += ["* phase and clock buffers at mid trim code"]
        trim = {"t0": "trim_lo", "t1": "trim_lo", "t2": "trim_lo", "t3": "trim_lo", "t4": "trim_hi",
                "vdd": "vdd", "vss": "0"}
        outputs = {}
        for k, node in enumerate(PHASE_NODES):
            outputs[node] = f"ph{k}"
        for k, node in enumerate(CLOCK_NODES):
            outputs[node] = f"c{k}"
        for node in NODES:
            label = f"Xbuf{node[1:]}"
            lines.append(instance(self.cells, label, "outbuf", dict(trim, p_in=node, ph_out=outputs[node])))
        lines += phase_loads(supply(self.vdd / 2))

        lines += ["", "* wires between blocks"]
        wired = (NODES + [f"ph{k}" for k in range(4)] + list(DIVIDER_GATES) + ["vctrl", "half"]
                 + [f"band{i}" for i in range(6)]
                 + [net for net in bias_nets.values() if net not in ("0", "vdd")])
        lines += [f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in wired]
        return lines

    def logic(self, starts, codes, halves, ramp=False):
        lines = []
        nets = [(f"Vband{i} band{i}_l", [self.vdd * ((code >> i) & 1) for code in codes]) for i in range(6)]
        nets.append(("Vhalf half_l", [self.vdd * half for half in halves]))
        for source, levels in nets:
            if ramp:
                points = [(0.0, 0.0), (RAMP, levels[0])]
            else:
                points = steps(starts, levels, LOGIC_EDGE)
            lines.append(f"{source} 0 {pwl(points)}")
        return lines

    def control(self, starts, levels, ramp=False):
        points = [(0.0, 0.0), (RAMP, levels[0])] if ramp else steps(starts, levels, CONTROL_EDGE)
        return [f"Vctrl vsource 0 {pwl(points)}", "Rfilter vsource vctrl {50*res_scale}"]

    def run(self, name, lines, stop, initial=None, options="", guide=None, chunks=None):
        """One ngspice run at the fixed maximum step; anything short of the stop time fails the bench.

        With chunks (points, count, window) the run goes on in chunks of points until the swing holds
        over the last window, and it fails when count chunks pass without that.
        """
        datafile = os.path.join(self.workdir, f"{name}.dat")
        heldfile = os.path.join(self.workdir, f"{name}.held")
        deck = [f"* oscillator bench, {name}"] + lines + [""]
        if initial:
            deck.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in initial.items()))
        if guide:
            deck += [f".nodeset v({node})={value:.6g}" for node, value in sorted(guide.items())]
        write = f"wrdata {name}.dat " + " ".join(PROBES)
        # reltol 2e-3 moves a period by 0.01% and saves 14% of the iterations
        deck += [
            f".options method=trap {options or 'klu'} reltol=2e-3",
            f".tran {TMAX:.4e} {stop:.6e} 0 {TMAX:.4e}",
            ".save v(p0) v(p4) i(vring) v(vctrl) v(half) " + " ".join(f"v(band{i})" for i in range(6)),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
        ]
        if chunks:
            deck += self.chunked(name, write, *chunks)
        else:
            deck += ["run", "rusage all", "let diff = v(p0) - v(p4)", write]
        deck += [".endc", ".end"]
        with open(os.path.join(self.workdir, f"{name}.sp"), "w") as handle:
            handle.write("\n".join(deck) + "\n")
        for path in (datafile, heldfile, os.path.join(self.workdir, f"{name}.stopped")):
            if os.path.exists(path):
                os.remove(path)
        log = os.path.join(self.workdir, f"{name}.log")
        returncode, cpu = spicerun.ngspice(f"{name}.sp", self.workdir, log)
        with open(log) as handle:
            text = handle.read()
        stoppedfile = os.path.join(self.workdir, f"{name}.stopped")
        if chunks and os.path.exists(stoppedfile):
            with open(stoppedfile) as handle:
                raise BenchError(f"{name}: {handle.read().strip()}, see {log}")
        if chunks:
            stop = None
            if os.path.exists(heldfile):
                with open(heldfile) as handle:
                    stop = float(handle.read().split()[0])
        failure = self.failure(returncode, text, datafile, stop)
        if failure:
            raise BenchError(f"{name}: {failure}, see {log}")
        stats = {"cpu": cpu}
        for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                             ("accepted", r"Accepted timepoints\s*=\s*(\d+)"),
                             ("rejected", r"Rejected timepoints\s*=\s*(\d+)"),
                             ("iterations", r"Transient iterations\s*=\s*(\d+)")):
            found = re.search(pattern, text)
            stats[key] = int(found.group(1)) if found else -1
        self.runs.append((name, stats))
        data = np.loadtxt(datafile, skiprows=1, ndmin=2)
        print(f"{name}: {data[-1, 0] * 1e9:.2f} ns, {stats['accepted']} time points accepted, "
              f"{stats['rejected']} rejected, {stats['iterations']} iterations, {cpu:.1f} s cpu")
        return Run(name, data, stats), os.path.exists(heldfile)

    def chunked(self, name, write, points, count, window):
        """Control lines that stop the run once the differential swing passes vdd in both halves of the
        last window.

        Chunks end on a count of points rather than a time, because a time condition puts a breakpoint
        in the run. An aborted transient starts again from zero at the next resume, so the
        run quits unless time has advanced.
        """
        lines = ["let previous = -1"]
        for index in range(count):
            lines += ["delete all", f"stop after {points * (index + 1)}", "run" if index == 0 else "resume",
                      "let last = length(time) - 1",
                      "let reached = time[last]",
                      "if reached <= previous",
                      f"  echo chunk {index} ended at $&reached, not after $&previous > {name}.stopped",
                      "  quit",
                      "end",
                      "let previous = reached"]
            if (index + 1) * points * TMAX < window:
                continue
            lines += [
                "let diff = v(p0) - v(p4)",
                f"let early = (time ge ($&reached - {window:.6e})) * (time lt ($&reached - {window / 2:.6e}))",
                f"let late = time ge ($&reached - {window / 2:.6e})",
                "let swing_early = vecmax(diff * early - 10 * (1 - early)) - vecmin(diff * early + 10 * (1 - early))",
                "let swing_late = vecmax(diff * late - 10 * (1 - late)) - vecmin(diff * late + 10 * (1 - late))",
                f"if swing_early > {self.vdd:.6g}",
                f"  if swing_late > {self.vdd:.6g}",
                "    rusage all",
                f"    {write}",
                f"    echo $&reached > {name}.held",
                "    quit",
                "  end",
                "end",
            ]
        lines += ["rusage all", "let diff = v(p0) - v(p4)", write]
        return lines

    @staticmethod
    def failure(returncode, text, datafile, stop):
        if returncode != 0:
            return f"ngspice exit {returncode}"
        # gmin stepping may meet a singular matrix on its way to the operating point; after that it is fatal
        start = text.find("Initial Transient Solution")
        if start < 0:
            return "no operating point"
        signs = [("imestep too small", text), ("Transient solution failed", text), ("no convergence", text),
                 ("Error", text), ("singular matrix", text[start:])]
        for sign, part in signs:
            if sign in part:
                line = next(line for line in part.splitlines() if sign in line)
                return f"ngspice reported '{line.strip()[:120]}'"
        if not os.path.exists(datafile):
            return "no waveform written"
        data = np.loadtxt(datafile, skiprows=1, ndmin=2)
        if data.shape[0] < 2 or data.shape[1] != len(PROBES) + 1:
            return "no waveform written"
        if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
            return f"the run stopped at {data[-1, 0] * 1e9:.3f} ns of {stop * 1e9:.3f} ns"
        return None

    # segments at a fixed code, search_half and control

    def plan(self, segments, first_settle=FIRST_SETTLE, settle_periods=SETTLE):
        """Start, settle and window of each (band, vctrl, half, expected frequency) in one run."""
        timed, time, previous = [], 0.0, None
        for band, vctrl, half, expected in segments:
            period = 1 / expected
            settle = first_settle if previous is None else settle_periods * period
            if previous is not None:
                changed = band ^ previous[0]
                if vctrl != previous[1]:
                    settle += VCTRL_SETTLE
                elif changed:
                    settle += BIT_SETTLE[changed.bit_length() - 1]
                elif half != previous[2]:
                    settle += HALF_SETTLE
            window = (PERIODS + 0.5) * period * (1 + SLACK)
            timed.append((band, vctrl, half, time, time + settle, time + settle + window))
            time += settle + window
            previous = (band, vctrl, half)
        return timed

    def sweep(self, name, segments, first_settle=FIRST_SETTLE, drift_limit=DRIFT_LIMIT, settle_periods=SETTLE):
        """One run through segments from the operating point at the first segment's control.

        Returns {(band, vctrl, half): (frequency, current, drift)}.
        """
        timed = self.plan(segments, first_settle, settle_periods)
        starts = [start for _, _, _, start, _, _ in timed]
        logic = self.logic(starts, [segment[0] for segment in timed], [segment[2] for segment in timed])
        control = self.control(starts, [segment[1] for segment in timed])
        initial = dict(ring_instant(self.vdd), **self.floating())
        run, _ = self.run(name, self.circuit(logic, control), timed[-1][5], initial, guide=self.bias_point())
        found = {}
        for band, vctrl, half, start, begin, end in timed:
            what = f"band {band} at {vctrl:.3f} V" + (" with search_half high" if half else "")
            error = run.logic_error(begin, end, band, half, self.vdd)
            self.logic_errors.append(error)
            if error > BIT_TOLERANCE:
                raise BenchError(f"{name}: a band or half net is {error * 1e3:.1f} mV from its rail on average "
                                 f"when {what} is read")
            result = frequency_over(run.time, run.diff, run.current, begin, end, swing=self.vdd)
            if result is None:
                raise BenchError(f"{name}: no full-swing oscillation over {PERIODS} periods for {what} "
                                 f"({begin * 1e9:.3f} to {end * 1e9:.3f} ns)")
            if abs(result[2]) > drift_limit:
                raise BenchError(f"{name}: {what} still moves {100 * result[2]:.3f}% a window after its "
                                 f"settling time")
            found[(band, vctrl, half)] = result
        return found

    def frame(self):
        """Bands 0, 32 and 63 at the bottom of the window, from a deliberately low estimate.

        These figures only time the sweep, so the first window comes before the header has settled.
        """
        guess = 2.0e9
        segments = [(band, self.low, 0, guess) for band in (0, 32, 63)]
        return self.sweep("frame", segments, FRAME_SETTLE, drift_limit=0.01)

    @staticmethod
    def estimate(measured, band):
        """Frequency expected at a band from a quadratic in the code through the measured periods."""
        points = sorted((code, 1 / found[0]) for code, found in measured.items())
        codes = np.array([code for code, _ in points], dtype=float)
        periods = np.array([period for _, period in points])
        fit = np.polyfit(codes, periods, min(2, len(points) - 1))
        return 1 / np.polyval(fit, band)

    def ends(self):
        """Every band at the bottom of the window in one run, and at the top in another.

        The frame's figures at the bottom time both runs, because the ring only speeds up with vctrl.
        """
        known = {band: found for (band, _, _), found in self.frame().items()}
        expected = {band: self.estimate(known, band) for band in range(64)}
        found = self.sweep("bands_low", [(band, self.low, 0, expected[band]) for band in range(64)])
        found.update(self.sweep("bands_high", [(band, self.high, 0, expected[band]) for band in reversed(range(64))]))
        return found

    def curves(self, ends):
        """Tuning curves of the bands nearest the targets at mid control, window ends included, and
        search_half at mid control, one run a control voltage.

        Each run starts from its own operating point, because after a vctrl step the varactor gates'
        bias (vbvar) takes nanoseconds to recover and would bend the curve. The window ends are read
        again here, so that both points of each end's Kvco come from runs of the same kind.
        """
        middle = {band: (ends[(band, self.low, 0)][0] + ends[(band, self.high, 0)][0]) / 2 for band in range(64)}
        bands = sorted({min(range(63), key=lambda band: abs(middle[band] - target)) for target in CURVE_TARGETS})
        self.curve_bands = bands
        self.levels = [self.low, self.low + KVCO_STEP]
        self.levels += [self.low + fraction * (self.high - self.low) for fraction in CURVE_FRACTIONS]
        self.levels += [self.high - KVCO_STEP, self.high]
        self.middle = self.low + 0.5 * (self.high - self.low)
        found = {}
        for index, vctrl in enumerate(self.levels):
            segments = []
            for band in bands:
                expected = ends[(band, self.low, 0)][0]
                segments.append((band, vctrl, 0, expected))
                if vctrl == self.middle:
                    segments += [(band, vctrl, 1, expected), (band + 1, vctrl, 0, expected)]
            found.update(self.sweep(f"curves_{index}", segments, settle_periods=CURVE_SETTLE))
        return found

    # start-up

    def startup(self, band, latched, expected):
        """Start from the latched state or from a supply ramp, with the bench's mismatch draw."""
        name = f"start_{'latched' if latched else 'ramp'}_band{band}"
        logic = self.logic([0.0], [band], [0], ramp=not latched)
        control = self.control([0.0], [self.vdd / 2], ramp=not latched)
        mismatch = Mismatch(self.cells, SEED)
        lines = mismatch.top(self.circuit(logic, control, ramp=not latched))
        cells = f"{name}_cells.spice"
        with open(os.path.join(self.workdir, cells), "w") as handle:
            handle.write("\n\n".join(mismatch.copies) + "\n")
        lines.insert(2, f".include {cells}")
        begin = 0.0 if latched else RAMP
        window = LATCHED_WINDOW if latched else RAMP_WINDOW
        # the header may still be settling after a ramp, so the measuring window allows for a ring at
        # half the expected frequency
        measure = 2 * (PERIODS + 1.5) / expected
        stop = begin + window + measure
        chunks = (CHUNK_POINTS, int(np.ceil(1.5 * stop / (CHUNK_POINTS * TMAX))), measure)
        horizon = 2 * chunks[1] * CHUNK_POINTS * TMAX
        if latched:
            initial = {node: self.vdd * level for node, level in LATCHED.items()}
            initial.update(self.floating())
            # Only Sparse with a 1 nA/V shunt on every node finds the operating point with the ring held
            # latched (1 pA/V stopped at band 63 at ff_cold with the coupled varactor gates).
            run, held = self.run(name, lines, horizon, initial, "sparse rshunt=1e9", guide=self.bias_point(),
                                 chunks=chunks)
        else:
            run, held = self.run(name, lines, horizon, chunks=chunks)
        end = run.time[-1]
        found = frequency_over(run.time, run.diff, run.current, end - measure, end, swing=self.vdd)
        if not held or found is None:
            late = run.diff[run.time > end - measure]
            raise BenchError(f"{name}: no full-swing oscillation {window * 1e9:.0f} ns after the start "
                             f"(differential swing {np.ptp(late):.3f} V at the end)")
        started = run.time[np.argmax(np.abs(run.diff) > self.vdd / 2)] - begin
        return found[0], started, end - begin, mismatch.devices


def kvco_ends(curve, low, high):
    """Kvco at both window ends from the points KVCO_STEP inside each end, and their ratio."""
    at_low = (curve[low + KVCO_STEP] - curve[low]) / KVCO_STEP
    at_high = (curve[high] - curve[high - KVCO_STEP]) / KVCO_STEP
    if at_low <= 0 or at_high <= 0:
        raise ValueError("the tuning curve does not rise at a window end")
    return at_low, at_high, max(at_low / at_high, at_high / at_low)


def main():
    bench = Bench.from_environment()
    print(f"osc: corner {bench.corner}, vdd {bench.vdd:.3f} V, "
          f"control window {bench.low:.3f} to {bench.high:.3f} V, maximum step {TMAX * 1e12:.0f} ps")

    ends = bench.ends()
    f_low = [ends[(band, bench.low, 0)][0] for band in range(64)]
    f_high = [ends[(band, bench.high, 0)][0] for band in range(64)]
    overlap, pair = worst_overlap(f_low, f_high)
    sweep = {**ends, **bench.curves(ends)}
    drift = max(abs(found[2]) for found in sweep.values())

    with open(os.path.join(bench.workdir, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "ring_current_ma"])
        for (code, vctrl, half), (freq, current, _) in sorted(sweep.items()):
            if not half:
                writer.writerow([code, f"{vctrl:.4f}", f"{freq / 1e9:.5f}", f"{current * 1e3:.4f}"])

    step = [f_low[k + 1] / f_low[k] - 1 for k in range(63)]
    span = [(f_high[k] - f_low[k]) / (f_low[k + 1] - f_low[k]) for k in range(63)]
    print(f"bank: {f_low[0] / 1e9:.3f} to {f_high[63] / 1e9:.3f} GHz, band step {100 * min(step):.2f} "
          f"to {100 * max(step):.2f} %, span {min(span):.2f} to {max(span):.2f} steps, "
          f"largest drift within a window {100 * drift:.3f} %")
    print(f"overlap: worst {overlap:.1f} % between bands {pair} and {pair + 1}")

    ratios = []
    for band in bench.curve_bands:
        curve = {vctrl: sweep[(band, vctrl, 0)][0] for vctrl in bench.levels}
        at_low, at_high, ratio = kvco_ends(curve, bench.low, bench.high)
        ratios.append(ratio)
        middle, current, _ = sweep[(band, bench.middle, 0)]
        below, above = bench.levels[2], bench.levels[4]
        gain = (curve[above] - curve[below]) / (above - below)
        half = sweep[(band, bench.middle, 1)][0]
        following = sweep[(band + 1, bench.middle, 0)][0]
        print(f"band {band}: {middle / 1e9:.4f} GHz at vctrl {bench.middle:.3f} V, kvco {at_low / 1e6:.0f} MHz/V "
              f"at {bench.low:.3f} V, {gain / 1e6:.0f} MHz/V from {below:.3f} to {above:.3f} V, "
              f"{at_high / 1e6:.0f} MHz/V at {bench.high:.3f} V, ring power {current * bench.vdd * 1e3:.2f} mW, "
              f"search_half high {(half - middle) / (following - middle):.3f} of the step to band {band + 1}")
        print(f"band {band} curve: " + ", ".join(f"{curve[vctrl] / 1e9:.4f} GHz at {vctrl:.3f} V"
                                                 for vctrl in bench.levels))
    print(f"kvco: worst ratio of the two window ends {max(ratios):.2f} over bands "
          + " ".join(str(band) for band in bench.curve_bands))

    print(f"mismatch: delvtrand sigma {SIGMA * 1e3:.0f} mV over the square root of the fin count, "
          f"Python random seed {SEED}")
    for start_band, latched in STARTS:
        expected = f_low[start_band]
        found, started, held, devices = bench.startup(start_band, latched, expected)
        how = "the latched state" if latched else f"a {RAMP * 1e9:.0f} ns supply ramp with pre high"
        print(f"start-up from {how} at band {start_band}: {found / 1e9:.3f} GHz, "
              f"full swing {started * 1e9:.2f} ns after the start and held by {held * 1e9:.2f} ns, "
              f"{devices} FinFETs drawn")

    cpu = sum(stats["cpu"] for _, stats in bench.runs)
    points = sum(stats["accepted"] for _, stats in bench.runs)
    print(f"cpu: {cpu:.0f} s in {len(bench.runs)} ngspice runs, {points} time points accepted")
    print(f"f_low_ghz = {min(f_low) / 1e9:.4f}")
    print(f"f_high_ghz = {max(f_high) / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, ValueError, np.linalg.LinAlgError) as error:
        sys.exit(f"osc: {error}")
