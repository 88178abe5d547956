#!/usr/bin/env python3
"""Oscillator bench: ring, bank, varactors and their buffer loads at one corner."""
import csv
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
from mismatch import SIGMA, Mismatch, NetlistError, instance, ports, subcircuits  # noqa: E402
from model import edges  # noqa: E402

# The sign-off netlist holds only the listed cells (ring, bank, outbuf), so the bias block is included
# from the repository.

# The kit's MOS capacitors (bank, varactors) stop a transient at a larger step.
TMAX = 2e-12
MARGIN = 0.2
TARGET = 4.0e9
KVCO_STEP = 0.025

# segment timing, in ring periods of the expected frequency
PERIODS = 2
SETTLE = 1.5
SLACK = 0.06
FIRST_SETTLE = 6e-9
FRAME_SETTLE = 2e-9
LOGIC_EDGE = 20e-12
CONTROL_EDGE = 20e-12

# The band nets are driven through 200 ohm, which settles band5 (about 2.3 pF of bank) within 1 ns.
# ctrlbuf's hold buffers slew that net at about 32 mV/ns and would add some 150 ns to the sweep.
BAND_SOURCE = 200
BIT_SETTLE = (0.2e-9, 0.2e-9, 0.4e-9, 0.8e-9, 1.5e-9, 3.0e-9)
BIT_TOLERANCE = 0.010
DRIFT_LIMIT = 1e-3

# start-up
SEED = 1
RAMP = 1e-9
# After a supply ramp the ring runs starved (about 0.5 mA) until the bias block has started and pring
# has pulled the header on, which took 16 ns at ff_cold, 28 ns at tt and 43 ns at ss_hot.
LATCHED_WINDOW = 4e-9
RAMP_WINDOW = 50e-9
START_BANDS = (0, 63)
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

    Both directions of zero crossing count, so a window needs only half a period of slack. The
    drift is the relative change from the first to the last whole period of the window.
    """
    rises = edges.crossings(time, diff, 0.0, rising=True)
    falls = edges.crossings(time, diff, 0.0, rising=False)
    cross = np.sort(np.concatenate([rises, falls]))
    cross = cross[(cross > start) & (cross < end)]
    if len(cross) < 2 * periods + 1:
        return None
    first, last = cross[0], cross[2 * periods]
    inside = (time >= first) & (time <= last)
    if np.ptp(diff[inside]) < swing:
        return None
    span = np.concatenate([[first], time[inside], [last]])
    charge = np.trapezoid(np.interp(span, time, current), span)
    drift = (cross[2 * periods] - cross[2 * periods - 2]) / (cross[2] - cross[0]) - 1
    return periods / (last - first), charge / (last - first), drift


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
        self.bands = data[:, 4:10]
        self.stats = stats

    def band_error(self, begin, end, code, vdd):
        """Largest distance of a band net's mean over begin to end from its rail."""
        inside = (self.time >= begin) & (self.time <= end)
        target = np.array([vdd * ((code >> i) & 1) for i in range(6)])
        return float(np.max(np.abs(self.bands[inside].mean(axis=0) - target)))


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
        if "pring" not in ports(self.cells, "bias"):
            raise BenchError("the bias block has no pring port for the ring header")
        self.low = MARGIN
        self.high = vdd - MARGIN
        self.runs = []
        self.band_errors = []
        self.bias_nodes = None

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                       os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
        except (KeyError, ValueError) as error:
            raise BenchError(f"environment: {error}") from error

    def floating(self):
        """Buffer nodes with no DC path: the trim capacitor behind its open switch, and the node between
        the cut and pull-up devices, both off while the buffer's input is low.

        At ff_cold Newton finds no operating point while they are free, so .ic holds them for the
        operating point only.
        """
        for node in ("c4", "um"):
            if not any(line.split()[1:2] == [node] for line in self.cells["outbuf"] if len(line.split()) > 1):
                raise BenchError(f"outbuf: no node {node}")
        return {f"xbuf{ring[1:]}.{node}": self.vdd for ring in NODES for node in ("c4", "um")}

    def bias_point(self):
        """Operating point of the bias block alone, to guide the whole deck's operating point."""
        if self.bias_nodes is None:
            deck = ["* oscillator bench, bias point", f".include {self.header}", f".include {self.netlist}"]
            deck += [f"Vdd vdd 0 {self.vdd:.6g}", "Xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias",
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

        bias_nets = {"nbias": "nbias", "pbias": "pbias", "pring": "pring", "vmid": "vmid",
                     "vref_duty": "vref_duty", "pre": "0", "vdd": "vdd", "vss": "0"}
        lines += [instance(self.cells, "Xbias", "bias", bias_nets), ""]

        lines += ["* band code and trim ties"] + logic
        lines += [f"Rband{i} band{i}_l band{i} {{{BAND_SOURCE}*res_scale}}" for i in range(6)]
        lines += [f"Vtrim_hi trim_hi 0 {supply(self.vdd)}", "Vtrim_lo trim_lo 0 0", ""]

        lines += ["* control through the filter's shunt capacitor"] + control
        lines += ["Cfilter vctrl 0 {0.8p*cap_scale}", ""]

        ring_nets = {"vctrl": "vctrl", "half": "0", "pbias": "pring", "vdd": "vdd_ring", "vss": "0"}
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
        wired = (NODES + [f"ph{k}" for k in range(4)] + list(DIVIDER_GATES) + ["vctrl"]
                 + [f"band{i}" for i in range(6)]
                 + [net for net in bias_nets.values() if net not in ("0", "vdd")])
        lines += [f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in wired]
        return lines

    def logic(self, starts, codes, ramp=False):
        lines = []
        for i in range(6):
            levels = [self.vdd * ((code >> i) & 1) for code in codes]
            if ramp:
                points = [(0.0, 0.0), (RAMP, levels[0])]
            else:
                points = steps(starts, levels, LOGIC_EDGE)
            lines.append(f"Vband{i} band{i}_l 0 {pwl(points)}")
        return lines

    def control(self, starts, levels, ramp=False):
        points = [(0.0, 0.0), (RAMP, levels[0])] if ramp else steps(starts, levels, CONTROL_EDGE)
        return [f"Vctrl vsource 0 {pwl(points)}", "Rfilter vsource vctrl {50*res_scale}"]

    def run(self, name, lines, stop, initial=None, options="", guide=None):
        """One ngspice run at the fixed maximum step; anything short of the stop time fails the bench."""
        datafile = os.path.join(self.workdir, f"{name}.dat")
        deck = [f"* oscillator bench, {name}"] + lines + [""]
        if initial:
            deck.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in initial.items()))
        if guide:
            deck += [f".nodeset v({node})={value:.6g}" for node, value in sorted(guide.items())]
        # reltol 2e-3 moves a period by 0.01% and saves 14% of the iterations
        deck += [
            f".options method=trap {options or 'klu'} reltol=2e-3",
            f".tran {TMAX:.4e} {stop:.6e} 0 {TMAX:.4e}",
            ".save v(p0) v(p4) i(vring) v(vctrl) " + " ".join(f"v(band{i})" for i in range(6)),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            "run",
            "rusage all",
            "let diff = v(p0) - v(p4)",
            f"wrdata {name}.dat diff i(vring) v(vctrl) " + " ".join(f"v(band{i})" for i in range(6)),
            ".endc",
            ".end",
        ]
        with open(os.path.join(self.workdir, f"{name}.sp"), "w") as handle:
            handle.write("\n".join(deck) + "\n")
        if os.path.exists(datafile):
            os.remove(datafile)
        log = os.path.join(self.workdir, f"{name}.log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.workdir,
                                    stdout=handle, stderr=subprocess.STDOUT)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        with open(log) as handle:
            text = handle.read()
        failure = self.failure(result.returncode, text, datafile, stop)
        if failure:
            raise BenchError(f"{name}: {failure}, see {log}")
        stats = {"cpu": cpu, "stop": stop}
        for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                             ("accepted", r"Accepted timepoints\s*=\s*(\d+)"),
                             ("rejected", r"Rejected timepoints\s*=\s*(\d+)"),
                             ("iterations", r"Transient iterations\s*=\s*(\d+)")):
            found = re.search(pattern, text)
            stats[key] = int(found.group(1)) if found else -1
        self.runs.append((name, stats))
        print(f"{name}: {stop * 1e9:.2f} ns, {stats['accepted']} time points accepted, "
              f"{stats['rejected']} rejected, {stats['iterations']} iterations, {cpu:.1f} s cpu")
        return Run(name, np.loadtxt(datafile, skiprows=1, ndmin=2), stats)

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
        if data.shape[0] < 2 or data.shape[1] != 10:
            return "no waveform written"
        if data[-1, 0] < stop * (1 - 1e-6):
            return f"the run stopped at {data[-1, 0] * 1e9:.3f} ns of {stop * 1e9:.3f} ns"
        return None

    # segments at a fixed code and control

    def plan(self, segments, first_settle=FIRST_SETTLE):
        """Start, settle and window of each (band, vctrl, expected frequency) in one run."""
        timed, time, previous = [], 0.0, None
        for band, vctrl, expected in segments:
            period = 1 / expected
            if previous is None:
                settle = first_settle
            else:
                settle = SETTLE * period
                changed = band ^ previous[0]
                if changed:
                    settle = max(settle, BIT_SETTLE[changed.bit_length() - 1] + SETTLE * period)
            window = (PERIODS + 0.5) * period * (1 + SLACK)
            timed.append((band, vctrl, time, time + settle, time + settle + window))
            time += settle + window
            previous = (band, vctrl)
        return timed

    def sweep(self, name, segments, first_settle=FIRST_SETTLE, drift_limit=DRIFT_LIMIT):
        """One run through segments; returns {(band, vctrl): (frequency, current, drift)}."""
        timed = self.plan(segments, first_settle)
        starts = [start for _, _, start, _, _ in timed]
        logic = self.logic(starts, [band for band, _, _, _, _ in timed])
        control = self.control(starts, [vctrl for _, vctrl, _, _, _ in timed])
        initial = dict(ring_instant(self.vdd), **self.floating())
        run = self.run(name, self.circuit(logic, control), timed[-1][4], initial, guide=self.bias_point())
        found = {}
        for band, vctrl, start, begin, end in timed:
            error = run.band_error(begin, end, band, self.vdd)
            self.band_errors.append(error)
            if error > BIT_TOLERANCE:
                raise BenchError(f"{name}: a band net is {error * 1e3:.1f} mV from its rail on average when band "
                                 f"{band} at {vctrl:.3f} V is read")
            result = frequency_over(run.time, run.diff, run.current, begin, end, swing=self.vdd)
            if result is None:
                raise BenchError(f"{name}: no full-swing oscillation over {PERIODS} periods for band {band} "
                                 f"at {vctrl:.3f} V ({begin * 1e9:.3f} to {end * 1e9:.3f} ns)")
            if abs(result[2]) > drift_limit:
                raise BenchError(f"{name}: band {band} at {vctrl:.3f} V still moves "
                                 f"{100 * result[2]:.3f}% a window after its settling time")
            found[(band, vctrl)] = result
        return found

    def frame(self):
        """Bands 0, 32 and 63 at both window ends, from a deliberately low estimate.

        These figures only time the sweep, so the first window comes before the header has settled.
        """
        guess = 2.0e9
        segments = [(band, vctrl, guess) for band in (0, 32, 63)
                    for vctrl in (self.low, self.high)]
        return self.sweep("frame", segments, FRAME_SETTLE, drift_limit=0.01)

    @staticmethod
    def estimate(measured, band, vctrl):
        """Frequency expected at a band from a quadratic in the code through the measured periods."""
        points = sorted((code, 1 / found[0]) for (code, end), found in measured.items() if end == vctrl)
        codes = np.array([code for code, _ in points], dtype=float)
        periods = np.array([period for _, period in points])
        fit = np.polyfit(codes, periods, min(2, len(points) - 1))
        return 1 / np.polyval(fit, band)

    def bands(self):
        """Every band at both window ends, then the band nearest 4 GHz around mid control, in one run."""
        known = self.frame()
        segments = []
        for band in range(64):
            order = (self.low, self.high) if band % 2 == 0 else (self.high, self.low)
            segments += [(band, vctrl, self.estimate(known, band, vctrl)) for vctrl in order]
        middle = self.vdd / 2
        estimate = {band: (self.estimate(known, band, self.low) + self.estimate(known, band, self.high)) / 2
                    for band in range(64)}
        self.kvco_band = min(range(64), key=lambda band: abs(estimate[band] - TARGET))
        segments += [(self.kvco_band, vctrl, estimate[self.kvco_band])
                     for vctrl in (middle - KVCO_STEP, middle, middle + KVCO_STEP)]
        return self.sweep("bands", segments)

    def kvco(self, sweep):
        """Frequency, gain and ring power of the band nearest 4 GHz at mid control."""
        middle = self.vdd / 2
        frequency, current, _ = sweep[(self.kvco_band, middle)]
        gain = (sweep[(self.kvco_band, middle + KVCO_STEP)][0]
                - sweep[(self.kvco_band, middle - KVCO_STEP)][0]) / (2 * KVCO_STEP)
        return self.kvco_band, frequency, gain, current * self.vdd

    # start-up

    def startup(self, band, latched, expected):
        """Start from the latched state or from a supply ramp, with the bench's mismatch draw."""
        name = f"start_{'latched' if latched else 'ramp'}_band{band}"
        logic = self.logic([0.0], [band], ramp=not latched)
        control = self.control([0.0], [self.vdd / 2], ramp=not latched)
        mismatch = Mismatch(self.cells, SEED)
        lines = mismatch.top(self.circuit(logic, control, ramp=not latched))
        cells = f"{name}_cells.spice"
        with open(os.path.join(self.workdir, cells), "w") as handle:
            handle.write("\n\n".join(mismatch.copies) + "\n")
        lines.insert(2, f".include {cells}")
        begin = 0.0 if latched else RAMP
        window = LATCHED_WINDOW if latched else RAMP_WINDOW
        # the header is still settling after a ramp, so the window allows for a ring well below expected
        stop = begin + window + 2 * (PERIODS + 1) / expected
        if latched:
            initial = {node: self.vdd * level for node, level in LATCHED.items()}
            initial.update(self.floating())
            # only Sparse with a 1 pA shunt on every node finds the operating point with the ring held latched
            run = self.run(name, lines, stop, initial, "sparse rshunt=1e12", guide=self.bias_point())
        else:
            run = self.run(name, lines, stop)
        found = frequency_over(run.time, run.diff, run.current, begin + window, stop, swing=self.vdd)
        late = run.diff[run.time > begin + window]
        if found is None:
            raise BenchError(f"{name}: no full-swing oscillation {window * 1e9:.0f} ns after the start "
                             f"(differential swing {np.ptp(late):.3f} V at the end)")
        started = run.time[np.argmax(np.abs(run.diff) > self.vdd / 2)] - begin
        return found[0], started, mismatch.devices


def main():
    bench = Bench.from_environment()
    print(f"osc: corner {bench.corner}, vdd {bench.vdd:.3f} V, "
          f"control window {bench.low:.3f} to {bench.high:.3f} V, maximum step {TMAX * 1e12:.0f} ps")

    sweep = bench.bands()
    f_low = [sweep[(band, bench.low)][0] for band in range(64)]
    f_high = [sweep[(band, bench.high)][0] for band in range(64)]
    overlap, pair = worst_overlap(f_low, f_high)
    drift = max(abs(found[2]) for found in sweep.values())
    band, frequency, gain, power = bench.kvco(sweep)

    with open(os.path.join(bench.workdir, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "ring_current_ma"])
        for (code, vctrl), (freq, current, _) in sorted(sweep.items()):
            writer.writerow([code, f"{vctrl:.4f}", f"{freq / 1e9:.5f}", f"{current * 1e3:.4f}"])

    step = [f_low[k + 1] / f_low[k] - 1 for k in range(63)]
    span = [(f_high[k] - f_low[k]) / (f_low[k + 1] - f_low[k]) for k in range(63)]
    print(f"bank: {f_low[0] / 1e9:.3f} to {f_high[63] / 1e9:.3f} GHz, band step {100 * min(step):.2f} "
          f"to {100 * max(step):.2f} %, span {min(span):.2f} to {max(span):.2f} steps, "
          f"largest drift within a window {100 * drift:.3f} %")
    print(f"overlap: worst {overlap:.1f} % between bands {pair} and {pair + 1}")
    print(f"near 4 GHz: band {band} gives {frequency / 1e9:.4f} GHz at vctrl {bench.vdd / 2:.3f} V, "
          f"kvco {gain / 1e6:.0f} MHz/V, ring power {power * 1e3:.2f} mW")

    print(f"mismatch: delvtrand sigma {SIGMA * 1e3:.0f} mV over the square root of the fin count, "
          f"Python random seed {SEED}")
    for start_band in START_BANDS:
        for latched in (True, False):
            expected = f_low[start_band]
            found, started, devices = bench.startup(start_band, latched, expected)
            how = "the latched state" if latched else f"a {RAMP * 1e9:.0f} ns supply ramp"
            print(f"start-up from {how} at band {start_band}: {found / 1e9:.3f} GHz, "
                  f"full swing {started * 1e9:.2f} ns after the start, {devices} FinFETs drawn")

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
