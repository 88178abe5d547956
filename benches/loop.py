#!/usr/bin/env python3
"""Loop bench at one corner, in the settling run and the ten transistor cycles."""
import argparse
import concurrent.futures
import os
import re
import sys
import threading

import control
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
import blocksim  # noqa: E402
import spicerun  # noqa: E402
from model import edges, linear  # noqa: E402

SETTLING = "settling run"
FREF = 250e6
TREF = 1 / FREF
NDIV = blocksim.NDIV
EDGE = 20e-12
MARGIN = 0.2

# timeline of the settling run
# The first div edge comes within a quarter reference period of the start, so div and div_q are low
# at the operating point. With div high ngspice finds no operating point of the detectors.
FIRST_REF = 0.6e-9
RESET_FALL = 1e-12
RESET_RELEASE = 0.3e-9
START_DEG = 20.0
# The hold loop bleeds a step's charge on C1 through its filter zero (R C1 = 300 ns), so a 20 degree step
# at 600 ns still wandered 2.02 ps at 1100 ns at tt. The linear loop with the measured 411 MHz/V at tt
# gives 0.55 ps at 1000 ns for this 10 degree step at 300 ns, after the handover at every corner.
STEP_DEG = 10.0
STEP_AT = 300e-9
STOP = 1000e-9
# 5 ps stopped twice at tt in hold with a time step too small and 4 ps ran through (see the failure note
# on the stops in hold)
TMAX = 4e-12
# KLU solves the operating point in a run of its own (one step of OP_STEP), and the transient starts from
# every node of it with Sparse. Sparse finds no operating point of this deck, and KLU's transient stopped
# sooner at ff_cold (see the failure note on that stop).
OP_STEP = 1e-15
SOURCE_NODES = {"vdd", "vss", "ph_idle", "ref_src", "rst_n", "band_override", "search_half_l"} | {f"band_value{i}" for i in range(6)} \
    | {f"ndiv{i}" for i in range(5)}
DRIFT_CYCLES = 10

DIN = ["ref_i", "rst_n", "div", "div_q", "lock_ind", "dcomp0", "dcomp1", "dcomp2", "dcomp3",
       "band_override"] + [f"band_value{i}" for i in range(6)] + [f"ndiv{i}" for i in range(5)]
DOUT = [f"band{i}_l" for i in range(6)] + [f"n{i}_l" for i in range(5)] + [
    "restart_l", "pre_l", "en_strong_l", "en_weak_l", "icp0_l", "icp1_l", "icp2_l", "lock_l",
    "hold_l", "dd_clk_l"]

TOP_INSTANCE = [
    "Xpll ref_in",
    "+ band0_l band1_l band2_l band3_l band4_l band5_l search_half_l n0_l n1_l n2_l n3_l n4_l restart_l pre_l",
    "+ en_strong_l en_weak_l icp0_l icp1_l icp2_l dd_clk_l lock_l",
    "+ ref_i div div_q lock_ind dcomp0 dcomp1 dcomp2 dcomp3 lock ph_idle ph_idle ph_idle ph_idle vdd vss pll_settle",
]

PROBES = ["ref_i", "div", "div_q", "lock_ind", "lock", "hold_l", "en_strong_l", "xpll.vctrl"]

# the oscillator and divider leave pll_top for the behavioural block, and so do the blocks and wires left
# with nothing to drive or sample
REMOVED = re.compile(r"^(Xring|Xbuf\d|Xclk\d|Xdivider|Xdutydet\d|Cwire_(p\d|c\d|band\d|search_half|n\d|restart|dd_clk|trim_hi|trim_lo))\b",
                     re.IGNORECASE)
# control buffers whose loads stay in the deck; the band code goes straight to the behavioural oscillator
KEPT_BUFFERS = {"pre", "en_strong", "en_weak", "icp0", "icp1", "icp2", "lock"}
DUTY_OUT = ("the four duty detectors are out of the settling run: the behavioural oscillator drives no "
            "phase for them to sample, so their comparators would sit at mid supply; dcomp0 to dcomp3 are "
            "held low by kit tie cells, as for a logic input whose block is absent")


class LoopError(Exception):
    pass


def settle_buffers():
    """The control buffers of circuits/ctrlbuf.sp that drive a load of the settling deck, as ctrlbuf_settle."""
    with open(os.path.join(ROOT, "circuits", "ctrlbuf.sp")) as handle:
        lines = spicerun.logical_lines(handle.read())
    kept = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            kept.append(" ".join([".subckt", "ctrlbuf_settle"] + words[2:]))
        elif words[0].lower().startswith("xbuf_"):
            if words[4] in KEPT_BUFFERS:
                kept.append(line.split("$")[0].rstrip())
        elif words[0].lower() == ".ends":
            kept.append(".ends ctrlbuf_settle")
    return kept


def settle_top(params):
    """pll_top with the ring, its eight buffers, the divider and the duty detectors replaced by
    bhv_oscillator, and only the control buffers that drive a load of the deck."""
    with open(os.path.join(ROOT, "circuits", "pll_top.sp")) as handle:
        text = handle.read()
    lines = []
    for line in spicerun.logical_lines(text):
        if REMOVED.match(line):
            continue
        if line.startswith(".subckt pll_top"):
            line = line.replace("pll_top", "pll_settle")
        if line.lower().startswith("xctrlbuf"):
            line = line.replace(" ctrlbuf", " ctrlbuf_settle")
        if line.startswith(".ends"):
            lines += [f"Xtie_dcomp{k} vss vdd dcomp{k} TIELOx1_ASAP7_75t_R" for k in range(4)]
            lines.append("Xosc vctrl band0_l band1_l band2_l band3_l band4_l band5_l div div_q vdd vss "
                         "bhv_oscillator")
            lines.append("+ " + " ".join(f"{key}={value:.9g}" for key, value in params.items()))
            lines.append(".ends pll_settle")
            continue
        lines.append(line)
    return "\n".join(settle_buffers() + [""] + lines) + "\n"


def oscillator_params(preset, vdd):
    curve = preset["curves"][preset["band"]]
    frequency = curve["frequency"][::-1]
    capacitance = preset["curves"][preset["band"]]["capacitance"][::-1]
    # div rises on a whole ring cycle count; start puts the first edge START_DEG behind the reference
    fnominal = NDIV * FREF
    lag = START_DEG / 360 * TREF
    start = (FIRST_REF + lag) * fnominal
    return {
        "fnominal": fnominal, "n": NDIV, "preset": preset["band"], "step": preset["step"],
        "f0": frequency[0], "f1": frequency[1], "f2": frequency[2], "f3": frequency[3],
        "vlow": curve["low"], "vhigh": curve["high"],
        "c0": capacitance[0], "c1": capacitance[1], "c2": capacitance[2],
        "quarter": NDIV / 4, "duty": 0.5, "start": start,
    }


def reference_pwl(vdd, stop):
    shift = STEP_DEG / 360 * TREF
    points = [(0.0, 0.0)]
    rise = FIRST_REF
    while rise < stop:
        edge = rise - (shift if rise > STEP_AT else 0.0)
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + TREF / 2, vdd), (edge + TREF / 2 + EDGE, 0.0)]
        rise += TREF
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def wrap(words, width=10):
    return ["+ " + " ".join(words[k:k + width]) for k in range(0, len(words), width)]


def settle_deck(context, preset, stop, datafile, initial=None):
    """The settling deck; without initial it only solves the operating point and writes every node to datafile."""
    vdd = context["vdd"]
    band = preset["band"]
    with open(os.path.join(context["workdir"], "pll_settle.sp"), "w") as handle:
        handle.write(settle_top(oscillator_params(preset, vdd)))
    constants = {"band_override": 1}
    constants.update({f"band_value{i}": (band >> i) & 1 for i in range(6)})
    constants.update({f"ndiv{i}": (NDIV >> i) & 1 for i in range(5)})
    lines = [
        f"* settling run at {context['corner']}, band {band}",
        f".include {context['header']}",
        f".include {context['netlist']}",
        f".include {os.path.join(ROOT, 'behavioural', 'oscillator.sp')}",
        f".include {os.path.join(context['workdir'], 'pll_settle.sp')}",
        f".include {os.path.join(HERE, 'cosim.inc')}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vidle ph_idle 0 {vdd/2}",
        "* the run starts after the band search, so search_half stays low",
        "Vsearch_half_l search_half_l 0 0",
        "",
        "* reference through 50 ohm and the pad",
        f"Vref ref_src 0 PWL({reference_pwl(vdd, stop)})",
        "Rref ref_src ref_in {50*res_scale}",
        "Cpad ref_in 0 {100f*cap_scale}",
        "",
        "* logic, clocked from ref_i",
        f"Vrst rst_n 0 PWL(0 {vdd} {RESET_FALL:.3e} 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + EDGE:.3e} {vdd})",
    ]
    lines += [f"V{name} {name} 0 {vdd * value}" for name, value in constants.items()]
    lines += ["Xlogic " + " ".join(DIN)] + wrap(DOUT) + ["+ vdd vss pll_logic", ""]
    lines += TOP_INSTANCE + [""]
    if initial is None:
        lines += [
            "* the filter starts at the preset, as if precharged there",
            f".ic v(xpll.vctrl)={preset['vctrl']:.5f} v(xpll.xfilter.vz)={preset['vctrl']:.5f} v(xpll.xosc.theta)=0",
            ".options method=trap klu",
            f".tran {OP_STEP:.1e} {OP_STEP:.1e} 0 {OP_STEP:.1e}",
            ".control",
            "set num_threads=1",
            "run",
            "set filetype=binary",
            f"write {datafile}",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"
    lines += ["* every node from the operating point of the deck before"]
    lines += blocksim.wrap(".ic", [f"v({node})={value:.9g}" for node, value in sorted(initial.items())])
    lines += [
        ".save " + " ".join(f"v({probe})" for probe in PROBES),
        ".options method=trap sparse",
        f".tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "run",
        "rusage all",
        f"wrdata {datafile} " + " ".join(f"v({probe})" for probe in PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point(context, preset, environment):
    """Every node voltage of the settling deck at its operating point, solved with KLU."""
    workdir = context["workdir"]
    raw = os.path.join(workdir, "settle_op.raw")
    with open(os.path.join(workdir, "settle_op.sp"), "w") as handle:
        handle.write(settle_deck(context, preset, OP_STEP, raw))
    if os.path.exists(raw):
        os.remove(raw)
    returncode, cpu = spicerun.ngspice("settle_op.sp", workdir, os.path.join(workdir, "settle_op.log"), environment)
    with open(os.path.join(workdir, "settle_op.log")) as log:
        text = log.read()
    if returncode != 0 or "imestep too small" in text or "op failed" in text or not os.path.exists(raw):
        raise LoopError(f"no operating point of the settling deck (exit {returncode}), see settle_op.log")
    vectors = spicerun.read_raw(raw)
    vectors.pop("time")
    print(f"{SETTLING}: operating point with KLU, {cpu:.0f} s cpu")
    # nodes held by the deck's own sources and the devices' internal nodes take no .ic
    return {node: float(values[0]) for node, values in vectors.items()
            if "#" not in node and "(" not in node and node not in SOURCE_NODES}, cpu


STATISTICS = {"points": "Transient timepoints", "accepted": "Accepted timepoints",
              "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


def simulate(context, preset, stop):
    workdir = context["workdir"]
    datafile = os.path.join(workdir, "settle.dat")
    if os.path.exists(datafile):
        os.remove(datafile)
    cosim = os.path.join(ROOT, "build", "cosim")
    if not os.path.exists(os.path.join(cosim, "pll_cosim.so")):
        raise LoopError("build/cosim/pll_cosim.so is missing, run make cosim")
    environment = dict(os.environ, LD_LIBRARY_PATH=cosim)
    initial, op_cpu = operating_point(context, preset, environment)
    with open(os.path.join(workdir, "settle.sp"), "w") as handle:
        handle.write(settle_deck(context, preset, stop, datafile, initial))
    returncode, cpu = spicerun.ngspice("settle.sp", workdir, os.path.join(workdir, "settle.log"), environment)
    cpu += op_cpu
    with open(os.path.join(workdir, "settle.log")) as log:
        text = log.read()
    statistics = {"cpu": cpu}
    for key, label in STATISTICS.items():
        found = re.search(label + r"\s*=\s*(\d+)", text)
        statistics[key] = int(found.group(1)) if found else None
    reached = re.findall(r"time = ([-+0-9.eE]+), timestep", text)
    span = f"stopped at {float(reached[-1]) * 1e9:.1f} ns of {stop * 1e9:.0f} ns" if reached \
        else f"{stop * 1e9:.0f} ns"
    print(f"{SETTLING}: {span}, {cpu:.0f} s cpu, {statistics['accepted']} time points, "
          f"{statistics['rejected']} rejected, {statistics['iterations']} Newton iterations")
    if "d_cosim" in text and re.search(r"d_cosim.*(fail|cannot|error)", text, re.IGNORECASE):
        raise LoopError("d_cosim could not load the logic, see settle.log")
    if returncode != 0 or "imestep too small" in text or not os.path.exists(datafile):
        raise LoopError(f"ngspice failed (exit {returncode}), see settle.log")
    try:
        time, columns = spicerun.read_columns(datafile, PROBES, stop)
    except ValueError as error:
        raise LoopError(str(error))
    return time, columns, statistics


def first_high(time, value, level, after=0.0):
    found = edges.crossings(time, value, level)
    found = found[found > after]
    return found[0] if len(found) else None


def phase_error_deg(ref, div, at):
    """div after ref in degrees of the reference, at the first reference edge after time at."""
    edge = ref[ref > at][0]
    nearest = div[np.argmin(np.abs(div - edge))]
    return (nearest - edge) / TREF * 360


def measure(time, columns, vdd):
    """Figures and events of the settling run."""
    half = vdd / 2
    ref = edges.crossings(time, columns["ref_i"], half)
    div = edges.crossings(time, columns["div"], half)

    print(f"{SETTLING}: start phase error {phase_error_deg(ref, div, FIRST_REF):+.1f} degrees (div after ref_i)")
    print(f"{SETTLING}: hold phase step {phase_error_deg(ref, div, STEP_AT):+.1f} degrees at "
          f"{STEP_AT * 1e9:.0f} ns")
    events = {}
    started = time >= FIRST_REF
    for name, probe in (("acquisition", "en_strong_l"), ("lock_ind", "lock_ind"), ("handover", "hold_l"),
                        ("lock flag", "lock")):
        if columns[probe][started][0] > half:
            # high at the first reference edge, as lock_ind is from the operating point (no PFD pulses)
            events[name] = FIRST_REF
            print(f"{SETTLING}: {name} high from the first reference edge")
            continue
        events[name] = first_high(time, columns[probe], half)
        when = f"{events[name] * 1e9:.1f} ns" if events[name] is not None else "never"
        print(f"{SETTLING}: {name} first high at {when}")
    for name, probe in (("lock_ind", "lock_ind"), ("handover", "hold_l"), ("lock flag", "lock")):
        if events[name] is not None:
            late = time > events[name] + TREF
            if np.any(columns[probe][late] < half):
                drop = time[late][np.argmax(columns[probe][late] < half)]
                print(f"{SETTLING}: {name} low again at {drop * 1e9:.1f} ns")

    control = columns["xpll.vctrl"]
    low, high = control[started].min(), control[started].max()
    for label, start, end in (("at the start", FIRST_REF, FIRST_REF + 4 * TREF),
                              ("before the hold step", STEP_AT - 4 * TREF, STEP_AT),
                              ("at the end", time[-1] - 4 * TREF, time[-1])):
        window = (time >= start) & (time <= end)
        print(f"{SETTLING}: vctrl {np.mean(control[window]):.4f} V {label}")
    inside = low >= MARGIN and high <= vdd - MARGIN
    print(f"{SETTLING}: vctrl from {low:.4f} to {high:.4f} V, window {MARGIN} to {vdd - MARGIN:.3f} V, "
          + ("inside" if inside else "outside"))

    # reference edges after the last div edge have no div edge to pair with
    paired = ref[ref < div[-1]]
    drift = edges.drift_ps(paired, div, cycles=DRIFT_CYCLES)
    last = time >= paired[-DRIFT_CYCLES - 1]
    lock_flag = 1 if np.all(columns["lock"][last] > half) else 0
    print(f"{SETTLING}: drift {drift:.3f} ps and lock flag {lock_flag} over the last {DRIFT_CYCLES} reference cycles")
    if not inside:
        raise LoopError(f"vctrl left its window ({low:.4f} to {high:.4f} V)")
    return {"drift_ps": drift, "lock_flag": lock_flag}


def context_from_environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "workdir": os.environ["SIGNOFF_DIR"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "cpu": 0.0,
            "swept": threading.Event(),
        }
    except KeyError as missing:
        raise SystemExit(f"loop: {missing} is not set; run the bench through signoff")


def settling(context, slice_ns):
    """Ring sweeps, preset and the settling run; returns the preset and the run's waveforms."""
    try:
        preset = blocksim.preset(context)
        context["preset"] = preset
    finally:
        context["swept"].set()
    print(f"blocks: {context['cpu']:.0f} s cpu for the ring sweeps")
    print(f"blocks: div_q {NDIV // 4} ring periods after div with 50% duty at N = {NDIV}, from the divider's "
          "structure (div_q is div retimed on the same clock), not simulated")
    print(f"{SETTLING}: {DUTY_OUT}")
    stop = slice_ns * 1e-9 if slice_ns else STOP
    time, columns, _ = simulate(context, preset, stop)
    return preset, time, columns


def ten_cycles(context):
    """The ten transistor cycles, in a folder of their own, from the preset of the ring sweeps."""
    import cycles
    context["swept"].wait()
    if "preset" not in context:
        raise LoopError("the ring sweeps gave no preset")
    workdir = os.path.join(context["workdir"], "cycles")
    os.makedirs(workdir, exist_ok=True)
    results = cycles.run(workdir, context["header"], context["netlist"], context["corner"], context["vdd"],
                         context["preset"])
    missing = [key for key in TEN_FIGURES if key not in results]
    if missing:
        raise LoopError(f"the ten transistor cycles gave no {' '.join(missing)}")
    return results


TEN_FIGURES = ("count_error", "correction_sign", "spur_dbc", "power_mw")


def pumps(context):
    """Both pumps' currents against vctrl at the corner, from the model bench's pump run."""
    import modelsim
    workdir = os.path.join(context["workdir"], "pumps")
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(HERE, "spiceinit")) as source, open(os.path.join(workdir, ".spiceinit"), "w") as target:
        target.write(source.read())
    result = modelsim.pump_currents(workdir, context["header"], context["netlist"], context["vdd"])
    print(f"pump run: {result['cpu']:.0f} s cpu")
    return result


def beside(context):
    """The ten transistor cycles and then the pump run, in the thread beside the settling run."""
    outcome = {"failures": []}
    try:
        outcome["ten"] = ten_cycles(context)
    except Exception as failure:
        outcome["failures"].append(f"the ten transistor cycles did not run ({type(failure).__name__}: {failure})")
    try:
        outcome["pumps"] = pumps(context)
    except Exception as failure:
        outcome["failures"].append(f"the pump run did not run ({type(failure).__name__}: {failure})")
    return outcome


# comparison with the linear model

BASE_EDGES = 20


def mean_current(result, names, vctrl):
    return float(np.mean([np.interp(vctrl, result["vctrl"], result[name]) for name in names]))


class Model:
    """The linear model's inputs at the corner: the ring sweeps, the pump run and the filter as written."""

    def __init__(self, context, preset, pump_result):
        import modelsim
        from model.parameters import WEAK_CODES, LoopValues
        filter_values = modelsim.filter_values(context["header"], context["netlist"])
        codes = sorted(preset["curves"])
        curves = [preset["curves"][code] for code in codes]
        window = np.linspace(max(curve["low"] for curve in curves), min(curve["high"] for curve in curves), 41)
        self.values = LoopValues(
            fref_hz=FREF,
            strong_vctrl_v=list(pump_result["vctrl"]), strong_up_a=list(pump_result["strong_up"]),
            strong_down_a=list(pump_result["strong_down"]), weak_vctrl_v=list(pump_result["vctrl"]),
            weak_up_a=[list(pump_result[f"weak_up{code}"]) for code in range(WEAK_CODES)],
            weak_down_a=[list(pump_result[f"weak_down{code}"]) for code in range(WEAK_CODES)],
            r_ohm=filter_values["r"], c1_f=filter_values["c1"], c2_f=filter_values["c2"],
            band_codes=codes, band_vctrl_v=list(window),
            band_kvco_hz_per_v=[list(np.polyval(np.polyder(curve["frequency"]), window)) for curve in curves],
            band_varactor_f=[list(np.polyval(curve["capacitance"], window)) for curve in curves])

    def loop(self, mode, band, vctrl):
        loop = linear.Loop.build(self.values, mode, NDIV, band, vctrl)
        print(f"model, {mode} at band {band} and vctrl {vctrl:.4f} V: pump {loop.current * 1e6:.2f} uA, "
              f"Kvco {loop.kvco / 1e6:.0f} MHz/V, R {self.values.r_ohm / 1e3:.2f} kOhm, "
              f"C1 {self.values.c1_f * 1e12:.2f} pF, C2 {self.values.c2_f * 1e12:.3f} pF and varactors "
              f"{loop.varactors * 1e15:.0f} fF")
        return loop, loop.kvco


def phase_errors(ref, div, start, end):
    """div after ref in degrees at every reference edge from start to end."""
    chosen = ref[(ref >= start) & (ref <= end)]
    if chosen.size < 2:
        raise LoopError(f"fewer than two reference edges from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    nearest = div[np.argmin(np.abs(div[None, :] - chosen[:, None]), axis=1)]
    return chosen, (nearest - chosen) / TREF * 360


def settling_agreement(model, preset, time, columns, vdd):
    """Largest error against the model, as a share of the step, in acquisition and after the hold step."""
    half = vdd / 2
    ref = edges.crossings(time, columns["ref_i"], half)
    div = edges.crossings(time, columns["div"], half)
    vctrl = columns["xpll.vctrl"]
    errors = {}

    # acquisition, from the first reference edge with the strong pump on to the handover
    strong = time[(time >= FIRST_REF) & (columns["en_strong_l"] > half)]
    handover = first_high(time, columns["hold_l"], half, FIRST_REF)
    if strong.size == 0 or handover is None:
        raise LoopError("no acquisition with a handover to compare")
    start = ref[ref > strong[0]][0]
    times, measured = phase_errors(ref, div, start, handover)
    if abs(measured[0]) < START_DEG / 4:
        raise LoopError(f"the acquisition starts from {measured[0]:+.1f} degrees, too small a step to compare")
    loop, _ = model.loop("acquisition", preset["band"], float(np.interp(start, time, vctrl)))
    expected = 1 - loop.step_response(times - start)
    errors["acquisition"] = float(np.max(np.abs(measured / measured[0] - expected)))
    print(f"{SETTLING}: acquisition from {measured[0]:+.1f} degrees at {start * 1e9:.1f} ns to the handover at "
          f"{handover * 1e9:.1f} ns, {times.size} edges, largest error {errors['acquisition'] * 100:.1f}% of the step")

    # the reference step in hold
    before = ref[ref <= STEP_AT][-BASE_EDGES:]
    base_times, base = phase_errors(ref, div, before[0], before[-1])
    start = ref[ref > STEP_AT][0]
    times, measured = phase_errors(ref, div, start, div[-1])
    hold = (time >= before[0]) & (time <= STEP_AT)
    loop, _ = model.loop("hold", preset["band"], float(np.mean(vctrl[hold])))
    expected = 1 - loop.step_response(times - start)

    # The handover's transient is still decaying at the step, on the hold loop's slowest pole, so it is
    # fitted on that pole before the step and taken off after it.
    tau = -1 / np.max(control.poles(loop.closed()).real)
    design = np.column_stack([np.ones(base.size), np.exp(-(base_times - start) / tau)])
    (level, amplitude), *_ = np.linalg.lstsq(design, base, rcond=None)
    baseline = level + amplitude * np.exp(-(times - start) / tau)
    response = (measured - baseline) / STEP_DEG
    errors["hold step"] = float(np.max(np.abs(response - expected)))
    print(f"{SETTLING}: hold step of {STEP_DEG:.0f} degrees at {start * 1e9:.1f} ns, {times.size} edges; error before "
          f"it {base[-1]:+.2f} degrees moving {(base[-1] - base[0]) / (base.size - 1):+.4f} a cycle, continued on the "
          f"slowest pole ({tau * 1e9:.0f} ns) to {baseline[-1]:+.2f} degrees at the end; largest error "
          f"{errors['hold step'] * 100:.1f}% of the step")
    return errors


def cycles_agreement(model, ten):
    """The step of cycle-averaged vctrl across the ten cycles' offset against the model's, as a share."""
    bounds, at, means = ten["offset_bounds"], ten["offset_at"], ten["vctrl_means"]
    count = means.size // 2
    vctrl = float(means[:count].mean())
    loop, kvco = model.loop("hold", ten["band"], vctrl)
    # the model's vctrl is the slope of its divided phase over the ring's gain
    phase = loop.step_response(bounds - at) * np.radians(ten["offset_deg"])
    expected_means = np.diff(phase) / np.diff(bounds) * NDIV / (2 * np.pi * kvco)
    expected = expected_means[count:].mean() - expected_means[:count].mean()
    measured = ten["vctrl_step_mv"] * 1e-3
    error = abs(measured - expected) / abs(expected)
    print(f"ten-cycle run: vctrl step {measured * 1e3:+.2f} mV against {expected * 1e3:+.2f} mV in the model, "
          f"error {error * 100:.1f}% of the step")
    return error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slice-ns", type=float,
                        help="time a slice of the settling run of this length and print no figure")
    args = parser.parse_args()
    context = context_from_environment()
    os.makedirs(context["workdir"], exist_ok=True)
    with open(os.path.join(HERE, "spiceinit")) as source, \
            open(os.path.join(context["workdir"], ".spiceinit"), "w") as target:
        target.write(source.read())
    print(f"loop: corner {context['corner']}, vdd {context['vdd']} V, N {NDIV}")

    # The ten cycles and the pump run go in a second process beside the settling run, each one ngspice
    # thread. The ten cycles wait for the ring sweeps, which give their preset.
    failures = []
    settled = figures = None
    other = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        pending = None if args.slice_ns else pool.submit(beside, context)
        try:
            settled = settling(context, args.slice_ns)
            if args.slice_ns:
                print(f"{SETTLING}: slice for timing only, no figure")
            else:
                figures = measure(settled[1], settled[2], context["vdd"])
        except (blocksim.BlockError, LoopError, ValueError) as failure:
            failures.append(f"{SETTLING}: {failure}")
        if pending is not None:
            other = pending.result()
            failures += other["failures"]
    ten = other.get("ten")

    # each comparison that its runs allow is logged, and the figure needs all three
    errors = {}
    model = None
    if not args.slice_ns and "preset" in context and "pumps" in other:
        try:
            model = Model(context, context["preset"], other["pumps"])
        except Exception as failure:
            failures.append(f"model comparison: no model ({type(failure).__name__}: {failure})")
    if model:
        for needed, compare in ((settled, lambda: settling_agreement(model, *settled, context["vdd"])),
                                (ten, lambda: {"ten-cycle vctrl step": cycles_agreement(model, ten)})):
            if needed:
                try:
                    errors.update(compare())
                except (LoopError, ValueError) as failure:
                    failures.append(f"model comparison: {failure}")
    agreement = max(errors.values()) if len(errors) == 3 else None
    if agreement is None and not args.slice_ns:
        failures.append(f"model comparison: {len(errors)} of the three comparisons made, no step_error_pct")

    if figures:
        print(f"drift_ps and lock_flag come from the {SETTLING}")
        print(f"drift_ps = {figures['drift_ps']:.4f}")
        print(f"lock_flag = {figures['lock_flag']}")
    if ten:
        print("count_error, correction_sign, spur_dbc and power_mw come from the ten-cycle run")
        for key in TEN_FIGURES:
            print(f"{key} = {ten[key]:.6g}")
    if agreement is not None:
        worst = max(errors, key=errors.get)
        print(f"step_error_pct is the largest of the three, from the {worst}")
        print(f"step_error_pct = {agreement * 100:.4f}")
    if failures:
        raise SystemExit("loop: " + "; ".join(failures))


if __name__ == "__main__":
    main()
