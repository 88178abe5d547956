"""Decks of the whole transistor PLL (circuits/pll_top.sp) and of the ring's own block run."""
import os
import re
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
import corner  # noqa: E402
import spicerun  # noqa: E402
from model import edges  # noqa: E402

TOP = os.path.join(ROOT, "circuits", "pll_top.sp")
COSIM = os.path.join(ROOT, "build", "cosim")

FREF = 250e6
TREF = 1 / FREF
NDIV = 16
TARGET = NDIV * FREF
EDGE = 20e-12
TMAX = 2e-12
ICP_HOLD = 4

# inputs of the control buffers, driven by the logic or by sources
LOGIC_NETS = ([f"band{i}_l" for i in range(6)] + ["search_half_l"] + [f"n{i}_l" for i in range(5)]
              + ["restart_l", "pre_l", "en_strong_l", "en_weak_l", "icp0_l", "icp1_l", "icp2_l",
                 "dd_clk_l", "lock_l"])

TOP_PORTS = (["ref_in"] + LOGIC_NETS
             + ["ref_i", "div", "div_q", "lock_ind", "dcomp0", "dcomp1", "dcomp2", "dcomp3", "lock",
                "ph0", "ph1", "ph2", "ph3", "vdd", "vss"])

ADC_SWITCHES = [line for k in range(4) for line in (
    f"Nadc{k} vsig ph{k} hold{k} vss nmos_lvt l=20n nfin=32",
    f"Csample{k} hold{k} vss {{100f*cap_scale}}")]

# the ring's own block run keeps every load on the ring's nodes, the header's bias, the divider and the
# reference receiver, with a control source in place of the filter
RING_BLOCKS = {"xbias", "xrefbuf", "xring", "xdivider", "xctrlbuf"} | {f"xbuf{k}" for k in range(4)} \
    | {f"xclk{k}" for k in range(4)} | {f"xdutydet{k}" for k in range(4)}


class RunFailed(Exception):
    pass


def loop_cells():
    with open(os.path.join(ROOT, "signoff", "pll.toml"), "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    return next(bench["cell"] for bench in benches if bench["name"] == "loop")


def prepare(workdir, corner_name):
    """Header and netlist of a corner in workdir, as sign-off makes them for the loop bench."""
    corner.prepare(workdir, corner_name, loop_cells())
    return os.path.join(workdir, "header.spice"), os.path.join(workdir, "netlist.spice")


def corner_vdd(corner_name):
    return float(corner.corners()[corner_name]["vdd"])


logical_lines = spicerun.logical_lines


def ring_block_top(workdir, blocks=None, cell="ring_block"):
    """pll_top cut down to the ring's own block, with vctrl as an extra port; returns its path."""
    blocks = RING_BLOCKS if blocks is None else blocks
    with open(TOP) as handle:
        lines = logical_lines(handle.read())
    kept, used = [], set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            kept.append(" ".join([".subckt", cell] + words[2:] + ["vctrl"]))
        elif key.startswith("x"):
            if key in blocks:
                kept.append(line)
                used.update(word.lower() for word in words[1:-1])
        elif key.startswith("c"):
            kept.append(line)
        elif key == ".ends":
            kept.append(f".ends {cell}")
    kept = [line for line in kept if not line.lower().startswith("c") or line.split()[1].lower() in used]
    path = os.path.join(workdir, f"{cell}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return path


def bits(name, value, width):
    return {f"{name}{i}_l": (value >> i) & 1 for i in range(width)}


def hold_levels(band, ndiv=NDIV):
    """Control levels of the hold mode: weak pump on, strong pump and precharge off."""
    levels = bits("band", band, 6)
    levels.update(bits("n", ndiv, 5))
    levels.update(bits("icp", ICP_HOLD, 3))
    levels.update({"search_half_l": 0, "restart_l": 0, "pre_l": 0, "en_strong_l": 0, "en_weak_l": 1, "dd_clk_l": 0,
                   "lock_l": 0})
    return levels


def buffered(levels, vdd):
    """Initial values of the buffered control nets inside the top instance."""
    return {f"xpll.{net[:-2]}": vdd * level for net, level in levels.items()}


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def control_source(net, vdd, level, changes=()):
    """A control input at level, moving to each (time, level) of changes with an EDGE ramp."""
    if not changes:
        return f"V{net} {net} 0 {vdd * level:.6g}"
    points = [(0.0, vdd * level)]
    for time, value in changes:
        points += [(time, points[-1][1]), (time + EDGE, vdd * value)]
    return f"V{net} {net} 0 {pwl(points)}"


def reference_points(rises, vdd, stop):
    """A 50% reference whose rising ramps start at rises; each fall starts half a period later."""
    rises = np.sort(np.asarray(rises, dtype=float))
    ramps = [(rise, 0.0, vdd) for rise in rises] + [(rise + TREF / 2, vdd, 0.0) for rise in rises]
    ramps = sorted(ramp for ramp in ramps if ramp[0] + EDGE > 0 and ramp[0] < stop)
    if ramps and ramps[0][0] < 0:
        raise ValueError("a reference ramp starts before time zero")
    points = [(0.0, ramps[0][1] if ramps else 0.0)]
    for time, before, after in ramps:
        points += [(time, before), (time + EDGE, after)]
    return points


def reference_rises(first, stop, steps=()):
    """Rising-ramp starts every TREF from first; each (time, shift) of steps advances later edges by shift."""
    rises = first + TREF * np.arange(int(np.ceil((stop - first) / TREF)) + 1)
    for time, shift in steps:
        rises = np.where(rises >= time, rises - shift, rises)
    return rises


def wrap(command, words, width=8):
    lines = []
    for start in range(0, len(words), width):
        chunk = " ".join(words[start:start + width])
        lines.append(f"{command} {chunk}" if start == 0 else f"+ {chunk}")
    return lines


def circuit(title, header, netlist, top, vdd, reference, sources, instance, initial=None, logic=()):
    """Every line of a deck up to its analysis: supplies, reference through 50 ohm, ADC loads, the top."""
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* reference through 50 ohm with 20 ps edges",
        f"Vref ref_src 0 {pwl(reference)}",
        "Rref ref_src ref_in {50*res_scale}",
        "Cpad ref_in vss {100f*cap_scale} $ pad and protection of the reference pin",
        "",
        "* one ADC sampling switch on each phase",
        "Vsig vsig 0 {vdd/2}",
        *ADC_SWITCHES,
        "",
    ]
    if sources:
        lines += ["* control inputs"] + list(sources) + [""]
    if logic:
        lines += ["* logic"] + list(logic) + [""]
    lines += list(instance) + [""]
    if initial:
        lines += wrap(".ic", [f"v({node})={value:.6g}" for node, value in sorted(initial.items())])
    return lines


def top_instance(extra=(), cell="pll_top"):
    return wrap("Xpll", TOP_PORTS + list(extra) + [cell], width=12)


def transient(stop, saves, tmax=TMAX, begin=0.0):
    lines = [""]
    if saves:
        lines += wrap(".save", saves)
    lines += [
        ".options method=trap klu",
        f".tran {tmax:.3e} {stop:.6e} {begin:.6e} {tmax:.3e}",
    ]
    return lines


def control(datafile, vectors, xspice=False, raw=None):
    lines = [".control", "set num_threads=1"]
    if xspice:
        # every XSPICE device otherwise cuts trtol to 1 for the whole circuit
        lines.append("set xtrtol=7")
    lines += ["run", "rusage all"]
    if raw:
        lines += ["set filetype=binary", f"write {raw}"]
    if vectors:
        lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                  f"wrdata {datafile} " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return lines


STATISTICS = {
    "timepoints": re.compile(r"Transient timepoints\s*=\s*(\d+)"),
    "iterations": re.compile(r"Transient iterations\s*=\s*(\d+)"),
    "rejected": re.compile(r"Rejected timepoints\s*=\s*(\d+)"),
}


TRANSIENT_SECONDS = re.compile(r"Transient analysis time\s*=\s*([0-9.]+)")


def run_deck(workdir, name, lines, environment=None):
    """Run one deck in workdir; returns the log text and its statistics, with the CPU seconds."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(HERE, "spiceinit")) as source, open(os.path.join(workdir, ".spiceinit"), "w") as target:
        target.write(source.read())
    with open(os.path.join(workdir, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    returncode, cpu = spicerun.ngspice(f"{name}.sp", workdir, os.path.join(workdir, f"{name}.log"), environment)
    with open(os.path.join(workdir, f"{name}.log")) as log:
        text = log.read()
    statistics = {"cpu": cpu, "returncode": returncode}
    for key, pattern in STATISTICS.items():
        found = pattern.findall(text)
        statistics[key] = int(found[-1]) if found else None
    found = TRANSIENT_SECONDS.findall(text)
    statistics["transient"] = float(found[-1]) if found else None
    return text, statistics


def check_log(name, text, returncode):
    if "d_cosim" in text and re.search(r"d_cosim.*(fail|cannot|error)", text, re.IGNORECASE):
        raise RunFailed(f"{name}: the cosimulated logic did not load, see {name}.log")
    if returncode != 0:
        raise RunFailed(f"{name}: ngspice exited with {returncode}, see {name}.log")
    for marker in ("imestep too small", "Transient solution failed", "Error:"):
        if marker in text:
            raise RunFailed(f"{name}: '{marker}' in {name}.log")


def simulate(workdir, name, lines, datafile, stop, environment=None):
    """Run a deck and load its data file; a run that stops short raises RunFailed."""
    path = os.path.join(workdir, datafile)
    if os.path.exists(path):
        os.remove(path)
    text, statistics = run_deck(workdir, name, lines, environment)
    check_log(name, text, statistics["returncode"])
    if not os.path.exists(path):
        raise RunFailed(f"{name}: no data written, see {name}.log")
    time, columns = load(path)
    statistics["stopped"] = time[-1]
    # an aborted transient can still exit with 0
    if time[-1] < stop * (1 - 1e-6):
        raise RunFailed(f"{name}: the run stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return time, columns, statistics


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names) or names[0] != "time":
        raise RunFailed(f"{path}: {data.shape[1]} columns under {len(names)} names")
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        found = re.fullmatch(r"v\((.*)\)", name)
        columns[found.group(1) if found else name] = data[:, index]
    return data[:, 0], columns


def read_raw(path):
    try:
        return spicerun.read_raw(path)
    except ValueError as error:
        raise RunFailed(str(error))


def statistics_line(label, statistics, span):
    parts = [f"{statistics['cpu']:.0f} CPU s for {span * 1e9:.1f} ns"]
    if statistics.get("transient") is not None:
        parts.append(f"transient {statistics['transient']:.0f} s by ngspice's own clock")
    for key, word in (("timepoints", "time points"), ("iterations", "Newton iterations"),
                      ("rejected", "rejected")):
        if statistics.get(key) is not None:
            parts.append(f"{statistics[key]} {word}")
    return f"{label}: " + ", ".join(parts)


def rises(time, value, vdd, after=-1.0):
    found = edges.crossings(time, value, vdd / 2)
    return found[found > after]


# nets set by the deck's own sources or logic are left to the operating point
SNAPSHOT_SKIP = ("xpll.vctrl", "xpll.xfilter", "xpll.xctrlbuf.", "xpll.xrefbuf.", "xpll.ref_i") + tuple(
    f"xpll.{net[:-2]}" for net in LOGIC_NETS) + ("xpll.trim_",)

# the header's gate settles for about 10 ns after the ring's own operating point, so the first run is
# long and later runs go on from the snapshot at the end of the one before
FIRST_RUN = 14e-9
FIRST_SETTLE = 11e-9
NEXT_RUN = 5.5e-9
NEXT_SETTLE = 3e-9
BAND_START = 32
# one bank unit is about 1.25% near 4 GHz, and a high bit switches its capacitor off
BAND_STEP_GUESS = 0.0125
BAND_TRIES = 5


def start_state(vdd):
    """The first block run's .ic: ring nodes at one instant of the cycle, every buffer's bit-4 trim
    capacitor at vdd.

    At ff_cold Newton finds no operating point from the ring's symmetric state, nor while the trim
    capacitors float behind their open switches. The .ic holds only for the operating point.
    """
    state = {f"xpll.p{k}": vdd / 2 * (1 - np.cos(np.pi * k / 4)) for k in range(8)}
    state.update({f"xpll.{buffer}{k}.c4": vdd for buffer in ("xbuf", "xclk") for k in range(4)})
    return state


class Ring:
    """The transistor ring in its own block run: frequency at a band and control voltage, and snapshots."""

    def __init__(self, workdir, header, netlist, vdd, say):
        self.workdir, self.header, self.netlist, self.vdd, self.say = workdir, header, netlist, vdd, say
        os.makedirs(workdir, exist_ok=True)
        self.top = ring_block_top(workdir)
        # the divider has no operating point with its clock buffers at mid supply, where the ring's own
        # operating point leaves them, so the first run starts without it
        self.start_top = ring_block_top(workdir, RING_BLOCKS - {"xdivider"}, "ring_start")
        self.cpu = 0.0
        self.count = 0
        self.state = None
        self.state_band = self.state_vctrl = None

    def run(self, band, vctrl, stop, settle, release=None, reference=None, keep=False, initial=None, begin=0.0,
            steady=True):
        """Run the block from initial, or from its own operating point; returns frequency, waveforms, name."""
        self.count += 1
        name = f"ring{self.count}_b{band}"
        levels = hold_levels(band)
        levels["en_weak_l"] = 0
        levels["restart_l"] = 1
        sources = [control_source(net, self.vdd, level) for net, level in levels.items() if net != "restart_l"]
        changes = [(release, 0)] if release is not None else []
        sources.append(control_source("restart_l", self.vdd, 1, changes))
        sources.append(f"Vctrl vctrl_block 0 {vctrl:.6g}")
        if reference is None:
            reference = [(0.0, 0.0)]
        divider = initial is not None
        top, cell = (self.top, "ring_block") if divider else (self.start_top, "ring_start")
        if not divider:
            initial = start_state(self.vdd)
        lines = circuit(f"ring block run at band {band}, vctrl {vctrl:.4f} V", self.header, self.netlist,
                        top, self.vdd, reference, sources, top_instance(["vctrl_block"], cell), initial=initial)
        probes = ["v(ph0)", "v(xpll.p0)", "v(ref_i)"]
        if divider:
            probes += ["v(div)", "v(div_q)"]
        raw = f"{name}.raw" if keep else None
        lines += transient(stop, [] if keep else probes, begin=begin) + control(f"{name}.dat", probes, raw=raw)
        time, columns, statistics = simulate(self.workdir, name, lines, f"{name}.dat", stop)
        self.cpu += statistics["cpu"]
        self.say(statistics_line(name, statistics, stop))
        ring = rises(time, columns["xpll.p0"], self.vdd, settle)
        if ring.size < 7:
            raise RunFailed(f"{name}: the ring gave {ring.size} rising edges after {settle * 1e9:.1f} ns")
        half = ring.size // 2
        first = (half) / (ring[half] - ring[0])
        second = (ring.size - 1 - half) / (ring[-1] - ring[half])
        frequency = (ring.size - 1) / (ring[-1] - ring[0])
        if steady and abs(second / first - 1) > 2e-3:
            raise RunFailed(f"{name}: the ring still drifts ({(second / first - 1) * 100:.3f}% between halves)")
        return frequency, time, columns, name

    def snapshot(self, name, at):
        """Every node voltage of a kept run at time at, interpolated, named as in the whole deck."""
        vectors = read_raw(os.path.join(self.workdir, f"{name}.raw"))
        time = vectors.pop("time")
        if not time[0] <= at <= time[-1]:
            raise RunFailed(f"{name}: no snapshot at {at * 1e9:.3f} ns")
        state = {}
        for node, values in vectors.items():
            if not node.startswith("xpll.") or "#" in node or node.startswith(SNAPSHOT_SKIP):
                continue
            state[node] = float(np.interp(at, time, values))
        for node in ("ph0", "ph1", "ph2", "ph3", "hold0", "hold1", "hold2", "hold3"):
            if node in vectors:
                state[node] = float(np.interp(at, time, vectors[node]))
        return state

    def settled(self, band, vctrl, first=False):
        """The ring's frequency at band and vctrl, run on from the last snapshot; keeps a snapshot at its end."""
        stop, settle = (FIRST_RUN, FIRST_SETTLE) if first or self.state is None else (NEXT_RUN, NEXT_SETTLE)
        frequency, time, columns, name = self.run(band, vctrl, stop, settle, keep=True, initial=self.state,
                                                  begin=settle)
        ring = rises(time, columns["xpll.p0"], self.vdd, settle)
        self.state = self.snapshot(name, ring[-1])
        self.state_band, self.state_vctrl = band, vctrl
        self.say(f"ring at band {band}, vctrl {vctrl:.4f} V: {frequency / 1e9:.5f} GHz")
        return frequency

    def nearest_band(self, vctrl, start=BAND_START, target=TARGET):
        """The band whose frequency at vctrl is nearest target, measured with its neighbour across target."""
        measured = {start: self.settled(start, vctrl, first=True)}
        band, step = start, BAND_STEP_GUESS
        for _ in range(BAND_TRIES):
            pairs = [code for code in measured if code + 1 in measured
                     and (measured[code] - target) * (measured[code + 1] - target) <= 0]
            if pairs:
                break
            codes = sorted(measured)
            if len(codes) >= 2:
                step = (measured[codes[-1]] / measured[codes[0]]) ** (1 / (codes[-1] - codes[0])) - 1
                if abs(step) < 1e-4:
                    raise RunFailed(f"bands {codes[0]} to {codes[-1]} give the same frequency")
            nearest = min(measured, key=lambda code: abs(np.log(measured[code] / target)))
            move = int(round(np.log(target / measured[nearest]) / np.log(1 + step)))
            direction = 1 if (target > measured[nearest]) == (step > 0) else -1
            band = int(np.clip(nearest + (move or direction), 0, 63))
            while band in measured and 0 < band < 63:
                band += direction
            if band in measured:
                raise RunFailed(f"no band brackets {target / 1e9:.3f} GHz at {vctrl:.3f} V")
            measured[band] = self.settled(band, vctrl)
        else:
            raise RunFailed(f"no band brackets {target / 1e9:.3f} GHz at {vctrl:.3f} V after {BAND_TRIES} runs")
        lower = pairs[0]
        step = measured[lower + 1] / measured[lower] - 1
        band = min((lower, lower + 1), key=lambda code: abs(np.log(measured[code] / target)))
        distance = abs(np.log(measured[band] / target) / np.log(1 + step))
        self.say(f"band {band} gives {measured[band] / 1e9:.5f} GHz at {vctrl:.4f} V, "
                 f"{distance:.2f} band steps ({step * 100:.2f}% a step) from {target / 1e9:.3f} GHz")
        if distance > 1:
            raise RunFailed(f"the preset band {band} is {distance:.2f} band steps from the target")
        if band != self.state_band or len(measured) == 1:
            measured[band] = self.settled(band, vctrl)
        return band, measured[band], step
