"""Transistor block simulations at one corner that give the loop model its parameters.

Every function takes a run folder, the corner's header and netlist and vdd, and returns its results with
the CPU seconds of its ngspice runs.
"""
import os
import re
import sys

import numpy as np
from scipy.optimize import curve_fit

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
import blocksim  # noqa: E402
import spicerun  # noqa: E402
import tb_lockind  # noqa: E402
from model import edges, parameters  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
MARGIN = 0.2
SWEEP_STEPS = 70
TUNING_POINTS = 9
SURFACE_START = 32
SWEEP_LIMIT = 9
BAND_POINTS = 7
# The model's sweeps ramp in 2 ns instead of blocksim's 3 ns to fit the bench's CPU budget. Their up and
# down curves differ by 0.12 to 0.19% at tt, as at 3 ns, against the sweep's own 0.5% limit. At 1.5 ns
# the local quadratics read Kvco at the top of the window 5 to 7% low.
MODEL_RAMP = 2e-9
# With 2 ns ramps at tt, twelve periods (about 60 mV either side) kept one band's Kvco within about 1%
# between runs, where eight gave up to 5%.
MODEL_NEAREST = 12
HALF_SETTLE = 9e-9
HALF_MEASURE = 1e-9
HALF_WAIT = 0.2e-9
NOISE_CODES = (3, 4, 5)
NOISE_SPAN = "dec 10 1k 10g"

class SimulationError(Exception):
    pass


def say(text):
    print(f"model blocks: {text}", flush=True)


def run(workdir, name, text, may_fail=()):
    """Run one deck; returns its log text, its measures and its CPU seconds. Any error fails."""
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(workdir, f"{name}.log")
    returncode, cpu = spicerun.ngspice(deck, workdir, log)
    with open(log) as handle:
        output = handle.read()
    try:
        values = spicerun.measures(name, output, returncode, log, may_fail)
    except spicerun.RunError as error:
        raise SimulationError(str(error)) from None
    say(f"{name}: {cpu:.1f} s cpu")
    return output, values, cpu


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path} holds no table of {' '.join(names)}")
    return {name: data[:, k] for k, name in enumerate(names)}


def header_value(header, name):
    with open(header) as handle:
        text = handle.read()
    pattern = r"^\.temp\s+(\S+)" if name == "temp" else rf"^\.param\s+{name}\s*=\s*(\S+)"
    found = re.search(pattern, text, re.MULTILINE)
    if not found:
        raise SimulationError(f"{header} sets no {name}")
    return float(found.group(1))


def subcircuit(netlist, name):
    """Element lines of a subcircuit in the netlist, continuations joined."""
    with open(netlist) as handle:
        lines = spicerun.logical_lines(handle.read())
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE)),
                 None)
    if start is None:
        raise SimulationError(f"{netlist} holds no subcircuit {name}")
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return lines[start].split()[2:], body
        if line.strip() and not line.startswith("*"):
            body.append(line.split("$")[0].strip())
    raise SimulationError(f"subcircuit {name} has no .ends")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise SimulationError(f"not a number: {text}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def filter_values(header, netlist):
    """R, C1 and C2 of the loop filter as written, with the corner's scales."""
    _, body = subcircuit(netlist, "filter")
    scales = {"res_scale": header_value(header, "res_scale"), "cap_scale": header_value(header, "cap_scale")}
    values = {}
    for name, key in (("rzero", "r"), ("cint", "c1"), ("cripple", "c2")):
        line = next((line for line in body if line.split()[0].lower() == name), None)
        found = line and re.fullmatch(r"\{([-+0-9.eE]+[a-z]*)\*(res_scale|cap_scale)\}", line.split()[3])
        if not found:
            raise SimulationError(f"filter: no scaled value for {name}")
        values[key] = spice_number(found.group(1)) * scales[found.group(2)]
    return values


def common(header, netlist, title):
    return [f"* {title}", f".include {header}", f".include {netlist}", "", "Vdd vdd 0 {vdd}"]


# ring tuning

def swept_points(workdir, band, voltages, nearest=8):
    """Frequency and its slope at each control voltage, from a local quadratic through one sweep's periods.

    The tuning curve flattens near the top of the window, where the sweep's cubic fit can turn over, so
    the figures come from the sweep's own periods within 50 mV of each voltage, or the nearest few.
    """
    name = os.path.join(workdir, f"ring_band{band}")
    with open(f"{name}.sp") as handle:
        found = re.search(r"^Vctrl vctrl 0 PWL\(([^)]*)\)", handle.read(), re.MULTILINE)
    if not found:
        raise SimulationError(f"ring_band{band}.sp has no vctrl ramp")
    corners = np.array(found.group(1).split(), dtype=float)
    ramp_time, ramp_volts = corners[0::2], corners[1::2]
    time, columns = spicerun.read_columns(f"{name}.dat", ["p0", "p4", "i(vctrl)", "i(vdd)"], ramp_time[-1])
    middle, length, starts, _ = blocksim.period_table(time, columns["p0"] - columns["p4"])
    # the last half nanosecond of the hold before the ramp counts at the sweep's bottom
    swept = starts > ramp_time[1] - 0.5e-9
    control = np.interp(middle[swept], ramp_time, ramp_volts)
    frequency = 1 / length[swept]
    values, slopes = [], []
    for voltage in voltages:
        distance = np.abs(control - voltage)
        if distance.size < nearest:
            raise SimulationError(f"ring_band{band}: too few periods in the sweep")
        # at least the nearest few periods, which reach further at the ends of the sweep
        near = distance <= max(0.05, np.sort(distance)[nearest - 1])
        fit = np.polyfit(control[near] - voltage, frequency[near], 2)
        values.append(fit[2])
        slopes.append(fit[1])
    return np.array(values), np.array(slopes)


def tuning_surface(workdir, curves):
    """Frequency of all 64 bands on a vctrl grid, from the swept bands.

    Each band code switches the same unit capacitors, so the period is close to linear in the code. A
    quadratic of the period in the code, fitted at every control voltage, gives the bands not swept,
    and the swept bands keep their own values.
    """
    low = max(curve["low"] for curve in curves.values())
    high = min(curve["high"] for curve in curves.values())
    vctrl = np.linspace(low, high, TUNING_POINTS)
    codes = np.array(sorted(curves))
    periods = np.array([1 / swept_points(workdir, code, vctrl, MODEL_NEAREST)[0] for code in codes])
    fit = np.polyfit(codes, periods, 2)
    surface = 1 / np.array([np.polyval(fit[:, k], np.arange(64)) for k in range(vctrl.size)]).T
    misfit = float(np.max(np.abs(periods * surface[codes] - 1)))
    surface[codes] = 1 / periods
    return vctrl, surface, misfit


def ring_half_step(context, band, vmid):
    """The ring's frequency at vmid with search_half low, and its relative change with search_half high.

    This is the first ring run, so it settles the ring from its operating point and leaves its end state for
    the sweeps. The first sweep's ramp then starts later than blocksim's own first sweep would, and the
    measurement brackets the high window with two low ones, which takes out the bias's slow drift.
    """
    workdir, vdd = context["workdir"], context["vdd"]
    rise = HALF_SETTLE + HALF_MEASURE
    fall = rise + HALF_WAIT + HALF_MEASURE
    again = fall + HALF_WAIT + HALF_MEASURE

    # A sweep that began with a step of vctrl from vmid read its band's Kvco 6% low at 0.2 V, so the run
    # ends the way a sweep does, back at the bottom at the sweeps' own rate.
    stop = again + MODEL_RAMP * (vmid - blocksim.SWEEP_LOW) / (vdd - 2 * blocksim.SWEEP_LOW)
    control = [(0.0, vmid), (again, vmid), (stop, blocksim.SWEEP_LOW)]
    name = "ring_half"
    datafile = os.path.join(workdir, f"{name}.dat")
    text = blocksim.ring_deck(context["header"], context["netlist"], vdd, band, control, stop, datafile, keep=True)
    text, count = re.subn(r"(?m)^(Xring vctrl b0 b1 b2 b3 b4 b5) 0 ", r"\1 half ", text)
    if count != 1:
        raise SimulationError("the ring deck has changed its ring instance")
    edge = blocksim.BIT_EDGE
    source = f"Vhalf half 0 PWL(0 0 {rise:.6e} 0 {rise + edge:.6e} {vdd} {fall:.6e} {vdd} {fall + edge:.6e} 0)"
    text = text.replace("Xbias ", f"{source}\nXbias ", 1)
    time, columns, cpu = blocksim.run(workdir, name, text, ["p0", "p4", "i(vctrl)", "i(vdd)"], stop)
    context["cpu"] += cpu
    raw = os.path.join(workdir, f"{name}.raw")
    try:
        context["ring_state"] = (band, blocksim.final_state(raw))
    except (ValueError, OSError) as error:
        raise SimulationError(f"{name}: no end state ({error})")
    os.remove(raw)

    _, length, starts, ends = blocksim.period_table(time, columns["p0"] - columns["p4"])
    windows = [(starts > begin) & (ends < end) for begin, end in
               ((HALF_SETTLE, rise), (rise + HALF_WAIT, fall), (fall + HALF_WAIT, again))]
    if min(np.count_nonzero(window) for window in windows) < 3:
        raise SimulationError(f"{name}: too few periods to measure")
    first, high, last = (np.mean(length[window]) for window in windows)
    frequency = 2 / (first + last)
    step = float((first + last) / 2 / high - 1)
    say(f"{name}: band {band} at vctrl {vmid:.4f} V runs at {frequency / 1e9:.4f} GHz, search_half changes it "
        f"by {step * 100:+.3f}% (drift between the low windows {(first / last - 1) * 100:+.3f}%); {cpu:.1f} s cpu")
    if step >= 0:
        raise SimulationError("search_half does not slow the ring, so the search cannot end on the nearer band")
    return {"band": band, "frequency": frequency, "step": step}


def predicted_bands(workdir, curves, half, vmid, targets):
    """The bands that the search ends on for the targets, and the surface they come from.

    With three or more sweeps the surface is tuning_surface's. With fewer, only vmid matters to the search,
    so the bands follow from the sweeps at vmid with a constant band step. Before the first sweep the
    half-step run's band stands in, though it reads about 0.2% above a sweep at the same band and vctrl.
    """
    if len(curves) >= 3:
        vctrl, surface, misfit = tuning_surface(workdir, curves)
    else:
        points = {code: swept_points(workdir, code, [vmid], MODEL_NEAREST)[0][0] for code in curves}
        if not points:
            points = {half["band"]: half["frequency"]}
        codes = sorted(points)
        if len(codes) == 1:
            step = 1 + blocksim.STEP_GUESS
        else:
            step = (points[codes[-1]] / points[codes[0]]) ** (1 / (codes[-1] - codes[0]))
        vctrl = np.array([vmid - 0.01, vmid + 0.01])
        surface = np.array([[points[codes[0]] * step ** (band - codes[0])] * 2 for band in range(64)])
        # a guess beyond the bank's ends only picks the next sweep, so it is held at the end bands
        gated = surface[:, 0] * (1 + half["step"])
        found = {target: int(np.clip(np.count_nonzero(gated < target) - 1, 1, 62)) for target in targets}
        return found, vctrl, surface, float("nan")
    try:
        found = {target: parameters.search_band(vctrl, surface, vmid, half["step"], target) for target in targets}
    except ValueError as failure:
        raise SimulationError(f"tuning surface: {failure}") from None
    return found, vctrl, surface, misfit


def ring_tuning(workdir, header, netlist, vdd, vmid, targets):
    """Tuning of all 64 bands, and each swept band's Kvco and varactor load across the control window.

    The bands that the logic's search ends on for the targets are the sweeps of the surface, so the hold
    loop takes simulated rather than fitted Kvco there. The half-step run comes first, then the sweep of the
    middle target's band, and then, one at a time, the missing band in use nearest to a swept one, whose
    prediction is the surest.
    """
    context = {"header": header, "netlist": netlist, "workdir": workdir, "vdd": vdd, "cpu": 0.0}
    half = ring_half_step(context, SURFACE_START, vmid)
    curves = {}
    while True:
        found, vctrl, surface, misfit = predicted_bands(workdir, curves, half, vmid, targets)
        missing = set(found.values()) - set(curves)
        if not missing:
            break
        if len(curves) == SWEEP_LIMIT:
            raise SimulationError(f"the bands in use still lack a ring sweep after {SWEEP_LIMIT} sweeps")
        # the middle target's band first, then the one nearest a swept band
        if curves:
            band = min(sorted(missing), key=lambda code: min(abs(code - other) for other in curves))
        else:
            band = found[targets[len(targets) // 2]]
        say(f"the search ends on bands {' '.join(str(found[target]) for target in targets)} for "
            f"{' '.join(f'{target / 1e9:.2f}' for target in targets)} GHz after sweeps of bands "
            f"{' '.join(str(code) for code in sorted(curves)) or 'none'}; sweeping band {band}")
        curves[band] = blocksim.sweep_ring(context, band, MODEL_RAMP)
    if len(curves) < 3:
        raise SimulationError("fewer than three bands swept, so the surface has no quadratic")

    band = found[blocksim.TARGET]
    preset = blocksim.control_for(curves[band], blocksim.TARGET, vdd)
    if preset is None or not MARGIN <= preset <= vdd - MARGIN:
        raise SimulationError(f"band {band} does not reach {blocksim.TARGET / 1e9} GHz inside the control window")

    # Kvco from the sweep's own periods, the varactors' load from the two ramps' charge
    window = np.linspace(MARGIN, vdd - MARGIN, BAND_POINTS)
    kvco, varactors = {}, {}
    for code in sorted(curves):
        kvco[code] = swept_points(workdir, code, window, MODEL_NEAREST)[1]
        varactors[code] = np.polyval(curves[code]["capacitance"], window)
    swept = sorted(curves)
    say(f"tuning surface: bands {' '.join(str(code) for code in swept)} swept, the others from a quadratic of "
        f"the period in the code at each of {vctrl.size} control voltages, misfit at the swept bands at most "
        f"{misfit * 100:.2f}%; {context['cpu']:.0f} s cpu for {len(swept)} ring sweeps")
    for target in targets:
        code = found[target]
        say(f"{target / 1e9:.2f} GHz: the search ends on band {code} (swept), Kvco {kvco[code][0] / 1e6:.0f} and "
            f"{kvco[code][-1] / 1e6:.0f} MHz/V, varactors {varactors[code][0] * 1e15:.0f} and "
            f"{varactors[code][-1] * 1e15:.0f} fF at {MARGIN} and {vdd - MARGIN:.3f} V")
    say(f"band {band} gives {blocksim.TARGET / 1e9:.1f} GHz at vctrl {preset:.4f} V")
    return {"band": band, "vctrl": preset, "frequency": blocksim.TARGET, "half_step": half["step"],
            "tuning_vctrl": vctrl,
            "surface": surface, "swept": swept, "misfit": misfit, "in_use": found, "window": window,
            "kvco": kvco, "varactors": varactors, "cpu": context["cpu"]}


# pumps

def pump_circuit(vdd):
    lines = [
        "Xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias",
        "Vup up 0 0",
        f"Vupb upb 0 {vdd}",
        "Vdn dn 0 0",
        f"Vdnb dnb 0 {vdd}",
        "Vens ens 0 0",
        "Xstrong up upb dn dnb ens vctrl nbias pbias vdd 0 cp_strong",
        "Vx x 0 0",
        f"Vxb xb 0 {vdd}",
        "Venw enw 0 0",
        "Vicp0 icp0 0 0",
        "Vicp1 icp1 0 0",
        "Vicp2 icp2 0 0",
        "Xweak x xb enw icp0 icp1 icp2 vctrl nbias pbias vdd 0 cp_weak",
    ]
    lines += [f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in ("nbias", "pbias", "pring", "vmid", "vctrl")]
    return lines


def pump_states(vdd):
    """Source settings of each measured state: strong up and down, weak up and down at every code."""
    states = {"strong_up": {"vup": vdd, "vupb": 0, "vens": vdd},
              "strong_down": {"vdn": vdd, "vdnb": 0, "vens": vdd}}
    for code in range(8):
        bits = {f"vicp{bit}": vdd * (code >> bit & 1) for bit in range(3)}
        states[f"weak_up{code}"] = dict(bits, vx=vdd, vxb=0, venw=vdd)
        states[f"weak_down{code}"] = dict(bits, vx=0, vxb=vdd, venw=vdd)
    return states


RESET = {"vup": 0, "vupb": "vdd", "vdn": 0, "vdnb": "vdd", "vens": 0, "vx": 0, "vxb": "vdd", "venw": 0,
         "vicp0": 0, "vicp1": 0, "vicp2": 0}


def alter_lines(settings, vdd):
    values = {key: (vdd if value == "vdd" else value) for key, value in RESET.items()}
    values.update(settings)
    return [f"alter {key} = {value}" for key, value in values.items()]


def pump_currents(workdir, header, netlist, vdd):
    """Both pumps' output currents against vctrl from rail to rail, with the bias block driving."""
    lines = common(header, netlist, "pump currents against vctrl") + pump_circuit(vdd)
    lines += [f"Vctrl vctrl 0 {vdd / 2}", "", ".control", "set wr_singlescale", "set wr_vecnames"]
    states = pump_states(vdd)
    for name, settings in states.items():
        lines += alter_lines(settings, vdd)
        lines += [f"dc vctrl 0 {vdd} {vdd / SWEEP_STEPS:.6g}", "let iout = i(vctrl)",
                  f"wrdata {name}.dat iout"]
    lines += [".endc", ".end"]
    _, _, cpu = run(workdir, "pump_dc", "\n".join(lines) + "\n")

    result = {"cpu": cpu}
    volts = None
    for name in states:
        table = read_table(os.path.join(workdir, f"{name}.dat"))
        sweep = table["v-sweep"]
        if sweep.size < SWEEP_STEPS or sweep[-1] < vdd * (1 - 0.5 / SWEEP_STEPS):
            raise SimulationError(f"pump_dc: sweep {name} stopped at {sweep[-1]:.4f} V")
        volts = sweep if volts is None else volts
        # the source takes in the current that the pump pushes into vctrl
        current = table["iout"] if "up" in name else -table["iout"]
        result[name] = current
    result["vctrl"] = volts
    middle = np.argmin(np.abs(volts - vdd / 2))
    say(f"pumps at vctrl {volts[middle]:.3f} V: strong {result['strong_up'][middle] * 1e6:.1f} up and "
        f"{result['strong_down'][middle] * 1e6:.1f} down uA, weak at icp = 4 "
        f"{result['weak_up4'][middle] * 1e6:.2f} up and {result['weak_down4'][middle] * 1e6:.2f} down uA")
    return result


def pump_noise(workdir, header, netlist, vdd, vctrl):
    """Current noise into vctrl (A^2/Hz) in hold: the weak pump on at each code used, strong pump off.

    The output is held at vctrl by a source, and a current-controlled source turns the current through it
    into the noise analysis's output voltage. The last state has both pumps disabled.
    """
    lines = common(header, netlist, "pump current noise into vctrl in hold") + pump_circuit(vdd)
    lines += [f"Vhold hold 0 {vctrl:.5f} ac 1", "Vsense vctrl hold 0", "Hsense sense 0 Vsense 1",
              "* KLU breaks .noise", ".options sparse", "", ".control", "set wr_singlescale", "set wr_vecnames"]
    states = {}
    for code in NOISE_CODES:
        bits = {f"vicp{bit}": vdd * (code >> bit & 1) for bit in range(3)}
        states[f"noise_up{code}"] = dict(bits, vx=vdd, vxb=0, venw=vdd)
        states[f"noise_down{code}"] = dict(bits, vx=0, vxb=vdd, venw=vdd)
    states["noise_off"] = {}
    for name, settings in states.items():
        lines += alter_lines(settings, vdd)
        lines += [f"noise v(sense) vhold {NOISE_SPAN}", "setplot previous",
                  "let density = onoise_spectrum * onoise_spectrum", f"wrdata {name}.dat density", "setplot const"]
    lines += [".endc", ".end"]
    _, _, cpu = run(workdir, "pump_noise", "\n".join(lines) + "\n")

    result = {"cpu": cpu}
    for name in states:
        table = read_table(os.path.join(workdir, f"{name}.dat"))
        result["frequency"] = table["frequency"]
        result[name] = table["density"]
    return result


# reference receiver

def reference_noise(workdir, header, netlist, vdd):
    """rms timing noise of a reference edge at ref_i: .noise at the switching point over the edge rate."""
    circuit = [
        "Rref ref_src ref_in {50*res_scale}",
        "Cpad ref_in 0 {100f*cap_scale}",
        "Xrefbuf ref_in ref_i vdd 0 refbuf",
        "Cwire_ref_in ref_in 0 {1f*wire_scale}",
        "Cwire_ref_i ref_i 0 {1f*wire_scale}",
        # the pfd and xor inputs it drives, as their gate load
        "Xload_pfd ref_i 0 up upb dn dnb vdd 0 pfd",
        "Xload_xor ref_i 0 x xb vdd 0 xorpd",
    ]
    lines = common(header, netlist, "reference receiver: switching point and output noise") + circuit
    lines += ["Vref ref_src 0 0", ".options sparse", "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vref 0 {vdd} {vdd / 700:.6g}", "wrdata refbuf_dc.dat v(ref_i)", ".endc", ".end"]
    _, _, cpu = run(workdir, "refbuf_dc", "\n".join(lines) + "\n")
    table = read_table(os.path.join(workdir, "refbuf_dc.dat"))
    falling = edges.crossings(table["v-sweep"], table["v(ref_i)"], vdd / 2, rising=False)
    rising = edges.crossings(table["v-sweep"], table["v(ref_i)"], vdd / 2, rising=True)
    points = np.concatenate([falling, rising])
    if points.size != 1:
        raise SimulationError(f"refbuf_dc: ref_i crosses vdd/2 {points.size} times in the sweep")
    trip = points[0]

    lines = common(header, netlist, "reference receiver: output noise at the switching point") + circuit
    lines += [f"Vref ref_src 0 {trip:.6f} ac 1", ".options sparse", "", ".control", "set wr_singlescale",
              "set wr_vecnames", "noise v(ref_i) vref dec 20 1k 1t", "print onoise_total", ".endc", ".end"]
    output, _, cpu_noise = run(workdir, "refbuf_noise", "\n".join(lines) + "\n")
    found = re.search(r"onoise_total\s*=\s*([-+0-9.eE]+)", output)
    if not found:
        raise SimulationError("refbuf_noise: no onoise_total in the log")
    noise_v = float(found.group(1))

    # edge rate at ref_i with the 20 ps source edge
    lines = common(header, netlist, "reference receiver: edge rate") + circuit
    lines += [f"Vref ref_src 0 PWL(0 0 100p 0 120p {vdd} 1n {vdd})", ".options method=trap",
              ".tran 0.2p 400p 0 0.5p",
              f".meas tran rise40 when v(ref_i)={0.4 * vdd:.5f} rise=1",
              f".meas tran rise60 when v(ref_i)={0.6 * vdd:.5f} rise=1", ".end"]
    _, values, cpu_edge = run(workdir, "refbuf_edge", "\n".join(lines) + "\n")
    slope = 0.2 * vdd / (values["rise60"] - values["rise40"])
    jitter = noise_v / slope
    say(f"reference receiver: switching point {trip:.4f} V, output noise {noise_v * 1e3:.3f} mV rms, "
        f"edge rate {slope / 1e9:.1f} V/ns, {jitter * 1e15:.1f} fs rms an edge")
    return {"trip": trip, "noise_v": noise_v, "slope": slope, "edge_jitter": jitter,
            "cpu": cpu + cpu_noise + cpu_edge}


# filter precharge

def precharge(workdir, header, netlist, vdd):
    """vmid and the time constant with which vctrl and C1's node reach it from the low rail."""
    stop = 250e-9
    start = 5e-9
    lines = common(header, netlist, "precharge of vctrl and C1's node from the low rail") + [
        "Vbias_supply vdd vddbias 0",
        "Xbias nbias pbias pring vmid vref_duty pre vddbias 0 bias",
        f"Vpre_l pre_l 0 PWL(0 0 {start:.3e} 0 {start + 20e-12:.4e} {vdd})",
        "Xbuffer_pre 0 vdd pre_l pre HB1xp67_ASAP7_75t_R",
        "Xfilter vctrl vmid pre vdd 0 filter",
        "Xstrong 0 vdd 0 vdd 0 vctrl nbias pbias vdd 0 cp_strong",
        "Xweak 0 vdd 0 0 0 0 vctrl nbias pbias vdd 0 cp_weak",
        f"Vnodes ringnode 0 {vdd / 2}",
    ]
    lines += [f"Nvar{k} vctrl ringnode vctrl 0 nmos_slvt l=100n nfin=340" for k in range(8)]
    lines += [f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in
              ("pre_l", "pre", "vctrl", "vmid", "nbias", "pbias", "pring", "vref_duty")]
    lines += [
        ".ic v(vctrl)=0 v(xfilter.vz)=0",
        "* trap rings on vmid, a node of a few fF between the follower and 37 pF",
        ".options method=gear",
        ".save v(vctrl) v(xfilter.vz) v(vmid)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {stop:.3e} 0 0.5n",
        "wrdata precharge.dat v(vctrl) v(xfilter.vz) v(vmid)",
        ".endc",
        ".end",
    ]
    _, _, cpu = run(workdir, "precharge", "\n".join(lines) + "\n")
    table = read_table(os.path.join(workdir, "precharge.dat"))
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"precharge: stopped at {time[-1] * 1e9:.1f} ns")
    vmid = float(np.mean(table["v(vmid)"][time > stop - 20e-9]))

    # the slower of the two nodes, over its tail from 30% to 1% of the step
    taus = {}
    for node in ("v(vctrl)", "v(xfilter.vz)"):
        error = np.abs(table[node] - vmid) / vmid
        tail = (time > start) & (error < 0.3) & (error > 0.01)
        if np.count_nonzero(tail) < 5 or np.any(error[time > stop - 20e-9] > 0.01):
            raise SimulationError(f"precharge: {node} does not settle to vmid")
        slope = np.polyfit(time[tail], np.log(error[tail]), 1)[0]
        taus[node] = -1 / slope
    tau = max(taus.values())
    within = np.abs(table["v(xfilter.vz)"] - vmid) > 2e-3
    settled = time[np.flatnonzero(within)[-1] + 1] - start
    say(f"precharge: vmid {vmid:.4f} V, time constant {taus['v(vctrl)'] * 1e9:.1f} ns on vctrl and "
        f"{taus['v(xfilter.vz)'] * 1e9:.1f} ns on C1's node, within 2 mV after {settled * 1e9:.1f} ns")
    return {"vmid": vmid, "tau": tau, "settled": settled, "cpu": cpu}


# lock indicator and PFD

LOCKIND_STOP = 100e-9
LOCKIND_SAMPLES = 24


def lockind_run(workdir, header, netlist, vdd, degrees, start, name):
    text = tb_lockind.DECK.format(degrees=degrees, start=start, delay=1e-9 + degrees / 360 * TREF,
                                  stop=LOCKIND_STOP, fill_from=LOCKIND_STOP - 10 * TREF, fill_to=LOCKIND_STOP)
    text = text.replace(".include header.spice", f".include {header}")
    text = text.replace(".include netlist.spice", f".include {netlist}")
    # 4 ps gave the same average and fill as the bench's 2 ps within 0.2% at tt, in half the CPU
    text, count = re.subn(r"(?m)^\.tran 1p (\S+) 0 2p$", r".tran 1p \1 0 4p", text)
    if count != 1:
        raise SimulationError("the lock indicator deck has changed its .tran line")
    extra = [".meas tran reset_pulse trig v(dn) val={vdd/2} rise=20 targ v(dn) val={vdd/2} fall=20"]
    extra += [f".meas tran average{k} find v(xlockind.avg) at={(k * TREF + 0.9e-9):.4e}"
              for k in range(1, LOCKIND_SAMPLES + 1)]
    text = text.replace("\n.end\n", "\n" + "\n".join(extra) + "\n.end\n")
    _, values, cpu = run(workdir, name, text)
    values["locked"] = values["lock_end"] > vdd / 2
    values["pin_degrees"] = values["pin_offset"] / TREF * 360
    values["degrees"] = degrees
    values["cpu"] = cpu
    say(f"{name}: {degrees:.2f} degrees at the source, {values['pin_degrees']:.2f} at the pins, fill "
        f"{values['pulse_area'] / vdd * 100:.2f}%, {'locked' if values['locked'] else 'unlocked'}")
    return values


def lockind_search(workdir, header, netlist, vdd, bracket, start, label):
    low, high = bracket
    rows = []
    for step in range(tb_lockind.STEPS):
        middle = (low + high) / 2
        row = lockind_run(workdir, header, netlist, vdd, middle, start, f"lockind_{label}{step}")
        rows.append(row)
        if row["locked"]:
            low = middle
        else:
            high = middle
    if len({row["locked"] for row in rows}) == 1:
        raise SimulationError(f"lock indicator: every {label} run ended {'locked' if rows[0]['locked'] else 'unlocked'}"
                              f", so the level is not inside {bracket[0]:g} to {bracket[1]:g} degrees")
    skew = np.mean([row["pin_degrees"] - row["degrees"] for row in rows])
    return (low + high) / 2 + skew, (high - low) / 2, rows


def lock_indicator(workdir, header, netlist, vdd):
    """Assert and release levels in degrees (tb_lockind's bisection), its time constant and the PFD reset."""
    assert_deg, assert_error, assert_rows = lockind_search(workdir, header, netlist, vdd, tb_lockind.ASSERT_BRACKET,
                                                           0.4, "assert")
    release_deg, release_error, release_rows = lockind_search(workdir, header, netlist, vdd,
                                                              tb_lockind.RELEASE_BRACKET, 0.6, "release")
    rows = assert_rows + release_rows

    # time constant from an assert run that stayed unlocked, where the average settles without the
    # output changing state
    unlocked = [row for row in assert_rows if not row["locked"]]
    row = unlocked[-1]
    times = np.arange(1, LOCKIND_SAMPLES + 1) * TREF + 0.9e-9
    samples = np.array([row[f"average{k}"] for k in range(1, LOCKIND_SAMPLES + 1)])
    try:
        (final, first, tau), _ = curve_fit(lambda t, f, a, tau: f + (a - f) * np.exp(-t / tau), times, samples,
                                           p0=(samples[-1], samples[0], 30e-9), maxfev=2000)
    except RuntimeError as error:
        raise SimulationError(f"lock indicator: no exponential fits the average ({error})")
    if not 1e-9 < tau < 1e-6:
        raise SimulationError(f"lock indicator: fitted time constant {tau:.3g} s")
    reset = float(np.mean([row["reset_pulse"] for row in rows]))
    cpu = sum(row["cpu"] for row in rows)
    say(f"lock indicator: asserts below {assert_deg:.1f} +/- {assert_error:.1f} degrees, releases above "
        f"{release_deg:.1f} +/- {release_error:.1f}, time constant {tau * 1e9:.1f} ns (run {row['degrees']:.2f} "
        f"degrees), PFD reset pulse {reset * 1e12:.1f} ps, {cpu:.0f} s cpu")
    return {"assert_deg": assert_deg, "release_deg": release_deg, "tau": tau, "reset": reset, "cpu": cpu}


# divider

def divider(workdir, header, netlist, vdd, ndiv=16, fring=4e9):
    """Delays of the divider at one ratio, from tb_div.sp's deck."""
    with open(os.path.join(HERE, "tb_div.sp")) as handle:
        text = handle.read()
    text = text.replace(".include header.spice", f".include {header}")
    text = text.replace(".include netlist.spice", f".include {netlist}")
    for key, value in (("ndiv", ndiv), ("fring", f"{fring:.4g}"), ("phase", 0.3)):
        text, count = re.subn(rf"(?m)^\.param {key}=.*$", f".param {key}={value}", text)
        if count != 1:
            raise SimulationError(f"tb_div.sp has no .param {key}")
    if ".param trel={3n + phase*period}" not in text:
        raise SimulationError("tb_div.sp has changed its release time")
    _, values, cpu = run(workdir, "divider", text)
    if abs(values["ratio"] - ndiv) > 0.01 or abs(values["ratio_first"] - ndiv) > 0.01:
        raise SimulationError(f"divider: ratio {values['ratio']:.3f} at N = {ndiv}")
    # the logic's restart_l edge, ahead of its kit buffer
    period = 1 / fring
    release = 3e-9 + 0.3 * period
    first = values["latency"] * period + values["release"] - release
    latency = first - ndiv * period - values["div_delay"]
    say(f"divider at N = {ndiv}, {fring / 1e9:.1f} GHz: ring edge to div {values['div_delay'] * 1e12:.1f} ps, "
        f"XOR lock point {values['offset_deg']:+.2f} degrees from the PFD's, first div edge "
        f"{first * 1e9:.3f} ns after restart_l falls ({latency * 1e12:.1f} ps more than N periods and the delay)")
    return {"div_delay": values["div_delay"], "offset_deg": values["offset_deg"], "restart_latency": latency,
            "cpu": cpu}


# ring: impulse sensitivity and device noise

ISF_SLOTS = 24
ISF_EMPTY = (5, 11, 17, 23)
ISF_SPACING = 3
ISF_START = 2e-9
KICK_CURRENT = 1.25e-3
KICK_RISE, KICK_FLAT = 2e-12, 6e-12
KICK_CHARGE = KICK_CURRENT * (KICK_RISE + KICK_FLAT)
RING_PROBES = [f"p{k}" for k in range(8)] + ["xring.vr"]
BIAS_POINTS = 16


def kick_times(period):
    """Kick slots a little over three periods apart, so that successive kicks walk once round the cycle."""
    spacing = (ISF_SPACING + 1 / ISF_SLOTS) * period
    return ISF_START + np.arange(ISF_SLOTS) * spacing, spacing


def ring_isf(workdir, header, netlist, vdd, band, vctrl, frequency):
    """Phase shift per injected charge at node p0 against the phase of the kick, from one transient."""
    period = 1 / frequency
    slots, spacing = kick_times(period)
    stop = slots[-1] + spacing
    datafile = os.path.join(workdir, "ring_isf.dat")
    text = blocksim.ring_deck(header, netlist, vdd, band, [(0.0, vctrl), (stop, vctrl)], stop, datafile)

    points = [(0.0, 0.0)]
    for k, start in enumerate(slots):
        if k in ISF_EMPTY:
            continue
        points += [(start, 0.0), (start + KICK_RISE, KICK_CURRENT), (start + KICK_RISE + KICK_FLAT, KICK_CURRENT),
                   (start + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    kick = "Iisf 0 p0 PWL(" + " ".join(f"{t:.6e} {i:.4e}" for t, i in points) + ")"
    probes = " ".join(f"v({probe})" for probe in RING_PROBES)
    lines = []
    for line in text.splitlines():
        if line.startswith(".save"):
            lines += [kick, f".save {probes}"]
        elif line.startswith("wrdata"):
            lines.append(f"wrdata {datafile} {probes}")
        else:
            lines.append(line)
    if len(lines) != len(text.splitlines()) + 1:
        raise SimulationError("the ring deck has changed its .save line")
    if os.path.exists(datafile):
        os.remove(datafile)
    _, _, cpu = run(workdir, "ring_isf", "\n".join(lines) + "\n")
    try:
        time, columns = spicerun.read_columns(datafile, RING_PROBES, stop)
    except (ValueError, OSError) as error:
        raise SimulationError(f"ring_isf: {error}")

    # edges of the differential p0 - p4, both directions, as half periods
    difference = columns["p0"] - columns["p4"]
    rising = edges.crossings(time, difference, 0.0, rising=True)
    falling = edges.crossings(time, difference, 0.0, rising=False)
    cross = np.concatenate([rising, falling])
    direction = np.concatenate([np.zeros(rising.size), np.ones(falling.size)])
    order = np.argsort(cross)
    cross, direction = cross[order], direction[order]
    period = float(np.median(np.diff(rising[rising > ISF_START - 2 * period])))

    # The ring's period still creeps by about 0.1% over the run while its bias settles, so each kick is read
    # from its own edges: a quadratic in the edge count, an offset for falling edges and a step at the kick,
    # fitted to two periods before it and the edges from one period after it to the next slot.
    phases, shifts, floor = [], [], []
    ends = np.concatenate([slots[1:], [stop]])
    for k, (start, end) in enumerate(zip(slots, ends)):
        window = ((cross > start - 2 * period) & (cross < start)) | ((cross > start + period) & (cross < end))
        if np.count_nonzero(window) < 8:
            raise SimulationError(f"ring_isf: too few edges around slot {k}")
        times = cross[window]
        count = np.round((times - times[0]) / (period / 2))
        after = (times > start).astype(float)
        design = np.column_stack([np.ones(times.size), count, count ** 2, direction[window], after])
        solution, *_ = np.linalg.lstsq(design, times, rcond=None)
        # an earlier edge after the kick is a phase advance
        advance = -solution[4] / period * 2 * np.pi
        if k in ISF_EMPTY:
            floor.append(advance)
            continue
        centre = start + KICK_RISE + KICK_FLAT / 2
        last = rising[rising <= centre][-1]
        phases.append(((centre - last) / period) % 1.0)
        shifts.append(advance / KICK_CHARGE)
    phases, shifts = np.array(phases), np.array(shifts)
    floor_rad = float(np.max(np.abs(floor)))
    largest = float(np.max(np.abs(shifts)) * KICK_CHARGE)
    say(f"ring ISF at band {band}, vctrl {vctrl:.4f} V: {len(shifts)} kicks of {KICK_CHARGE * 1e15:.1f} fC, "
        f"period {period * 1e12:.2f} ps, largest shift {largest * 1e3:.2f} mrad, rms sensitivity "
        f"{np.sqrt(np.mean(shifts ** 2)) * 1e-12:.4f} rad/pC, mean {np.mean(shifts) * 1e-12:+.4f} rad/pC, "
        f"shift in the {len(floor)} empty slots at most {floor_rad * 1e3:.3f} mrad")
    if floor_rad > 0.2 * largest:
        raise SimulationError(f"ring_isf: the empty slots move {floor_rad * 1e3:.3f} mrad against "
                              f"{largest * 1e3:.2f} mrad for a kick, too noisy to read")

    # node voltages at bias points across one cycle before the first kick
    cycle_start = rising[rising < ISF_START - period][-1]
    bias_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias_time = cycle_start + bias_phase * period
    bias = {probe: np.interp(bias_time, time, columns[probe]) for probe in RING_PROBES}
    return {"phase": phases, "sensitivity": shifts, "floor_rad": floor_rad, "period": period,
            "bias_phase": bias_phase, "bias": bias, "cpu": cpu}


def ring_device_noise(workdir, header, netlist, vdd, bias):
    """Drain current noise (A^2/Hz) into p0 of each device that drives it, at each bias point.

    Every device whose drain is p0 is copied with its own terminals held at the node voltages of the
    bias point, and its drain current is read through a 0 V source.
    """
    ports, body = subcircuit(netlist, "ring")
    devices = []
    for line in body:
        words = line.split()
        if words[0][0] in "Nn" and len(words) > 5 and words[1] == "p0":
            devices.append(words)
    if not devices:
        raise SimulationError("ring: no device drives p0")
    nets = sorted({net for words in devices for net in words[2:5]} - {"vss"})
    missing = [net for net in nets if f"xring.{net}" not in bias and net not in bias]
    if missing:
        raise SimulationError(f"ring noise: no bias voltage for {' '.join(missing)}")

    def level(net, point):
        values = bias[net] if net in bias else bias[f"xring.{net}"]
        return values[point]

    lines = common(header, netlist, "drain current noise into p0 at bias points across the cycle")
    lines += [f"Vbias_{net} bias_{net} 0 {level(net, 0):.5f}" for net in nets]
    lines.append(f"Vdrain drain 0 {level('p0', 0):.5f} ac 1")
    for k, words in enumerate(devices):
        terminals = ["bias_" + net if net != "vss" else "0" for net in words[2:5]]
        lines += [f"{words[0]}_copy d{k} {' '.join(terminals)} {' '.join(words[5:])}",
                  f"Vsense{k} d{k} drain 0", f"Hsense{k} sense{k} 0 Vsense{k} 1"]
    lines += ["* KLU breaks .noise", ".options sparse", "", ".control", "set wr_singlescale", "set wr_vecnames"]
    for point in range(BIAS_POINTS):
        lines += [f"alter vbias_{net} = {level(net, point):.5f}" for net in nets]
        lines.append(f"alter vdrain = {level('p0', point):.5f}")
        for k in range(len(devices)):
            lines += [f"noise v(sense{k}) vdrain {NOISE_SPAN}", "setplot previous",
                      "let density = onoise_spectrum * onoise_spectrum",
                      f"wrdata ring_noise_{point}_{k}.dat density", "setplot const"]
    lines += [".endc", ".end"]
    _, _, cpu = run(workdir, "ring_noise", "\n".join(lines) + "\n")

    psd = {}
    frequency = None
    for k, words in enumerate(devices):
        rows = []
        for point in range(BIAS_POINTS):
            table = read_table(os.path.join(workdir, f"ring_noise_{point}_{k}.dat"))
            frequency = table["frequency"]
            rows.append(table["density"])
        psd[words[0]] = np.array(rows)
    names = ", ".join(words[0] for words in devices)
    say(f"ring device noise: {names} at {BIAS_POINTS} bias points")
    return {"frequency": frequency, "psd": psd, "cpu": cpu}


# ring: header reference and varactor bias

RING_BIAS_ELEMENTS = re.compile(r"(nhead|rvbtop|rvbbottom|cvbvar|cwire_vbvar|nvar\d|ccouple\d|rgate\d|cwire_g\d)$")
HEADER_STEP = 5e-3
VARACTOR_STEP = 5e-3
GAIN_SETTLE = 2e-9
GAIN_STOP = 4.25e-9


def ring_bias_noise(workdir, header, netlist, vdd, vctrl, vr):
    """Voltage noise (V^2/Hz) at pring and at the varactor gates' bias vbvar, with their operating points.

    pring is loaded by a copy of the ring's header whose drain is held at the ring's mean supply node vr,
    so that the bias block sees the header at the ring's current. vbvar keeps the ring's own divider, gate
    resistors, couplers and varactors, with the ring nodes held at ac ground and vctrl at the preset.
    """
    _, body = subcircuit(netlist, "ring")
    copied = [line.split() for line in body if RING_BIAS_ELEMENTS.match(line.split()[0].lower())]
    names = {words[0].lower() for words in copied}
    if "nhead" not in names or not {"rvbtop", "rvbbottom", "cvbvar"} <= names:
        raise SimulationError("ring: no header or varactor bias divider to copy")
    nets = {"vss": "0", "pbias": "pring", "vr": "vr_hold"} | {f"p{k}": "ring_ac" for k in range(8)}
    elements = []
    for words in copied:
        count = 4 if words[0][0] in "Nn" else 2
        terminals = [nets.get(net, net) for net in words[1:1 + count]]
        elements.append(" ".join([words[0], *terminals, *words[1 + count:]]))

    lines = common(header, netlist, "noise at pring with the header at the ring's current, and at vbvar") + [
        "Xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias",
        "Cwire_pring pring 0 {1f*wire_scale}",
        f"Vvr vr_hold 0 {vr:.5f}",
        f"Vctrl vctrl 0 {vctrl:.5f}",
        f"Vring_ac ring_ac 0 {vdd / 2:.5f} ac 1",
        *elements,
        "* KLU breaks .noise",
        ".options sparse",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let pring_op = v(pring)",
        "let vbvar_op = v(vbvar)",
        "let header_current = i(vvr)",
        "print pring_op vbvar_op header_current",
    ]
    for node in ("pring", "vbvar"):
        lines += [f"noise v({node}) vring_ac {NOISE_SPAN}", "setplot previous",
                  "let density = onoise_spectrum * onoise_spectrum", f"wrdata {node}_noise.dat density",
                  "setplot const"]
    lines += [".endc", ".end"]
    _, values, cpu = run(workdir, "ring_bias_noise", "\n".join(lines) + "\n")
    missing = [key for key in ("pring_op", "vbvar_op", "header_current") if key not in values]
    if missing:
        raise SimulationError(f"ring_bias_noise: no {' '.join(missing)} in the log")

    result = {"pring": values["pring_op"], "vbvar": values["vbvar_op"], "header_current": values["header_current"],
              "cpu": cpu}
    for node in ("pring", "vbvar"):
        table = read_table(os.path.join(workdir, f"{node}_noise.dat"))
        result["frequency"] = table["frequency"]
        result[node + "_psd"] = table["density"]
    at = {node: np.sqrt(np.interp(1e6, result["frequency"], result[node + "_psd"])) for node in ("pring", "vbvar")}
    say(f"ring bias noise: pring {result['pring']:.4f} V with the header at {result['header_current'] * 1e3:.2f} mA, "
        f"{at['pring'] * 1e9:.2f} nV/rtHz at 1 MHz; vbvar {result['vbvar']:.4f} V, {at['vbvar'] * 1e9:.2f} nV/rtHz "
        f"at 1 MHz; {cpu:.1f} s cpu")
    return result


def ring_tap(netlist):
    """The ring subcircuit again as ring_tap, with vbvar brought out as its last port."""
    ports, body = subcircuit(netlist, "ring")
    if "vbvar" in ports:
        raise SimulationError("ring: vbvar is already a port")
    return "\n".join([f".subckt ring_tap {' '.join(ports)} vbvar", *body, ".ends ring_tap"])


def ring_gain_run(workdir, header, netlist, vdd, band, vctrl, pring, vbvar, name):
    """Frequency and the ring's own supply current with pring and vbvar held by sources."""
    datafile = os.path.join(workdir, f"{name}.dat")
    text = blocksim.ring_deck(header, netlist, vdd, band, [(0.0, vctrl), (GAIN_STOP, vctrl)], GAIN_STOP, datafile)
    probes = "v(p0) v(p4) i(vring_supply)"
    ring_line = "Xring vctrl b0 b1 b2 b3 b4 b5 0 pring " + " ".join(blocksim.NODES) + " vdd 0 ring"
    lines, replaced = [], 0
    for line in text.splitlines():
        if line == ring_line:
            lines += [ring_tap(netlist),
                      "Xring vctrl b0 b1 b2 b3 b4 b5 0 pring_hold " + " ".join(blocksim.NODES)
                      + " vdd_ring 0 vbvar_hold ring_tap",
                      f"Vpring_hold pring_hold 0 {pring:.6f}", f"Vvbvar_hold vbvar_hold 0 {vbvar:.6f}",
                      "Vring_supply vdd vdd_ring 0"]
        elif line.startswith(".save"):
            lines.append(f".save {probes}")
        elif line.startswith("wrdata"):
            lines.append(f"wrdata {datafile} {probes}")
        else:
            lines.append(line)
            continue
        replaced += 1
    if replaced != 3:
        raise SimulationError("the ring deck has changed its ring, .save or wrdata line")
    if os.path.exists(datafile):
        os.remove(datafile)
    _, _, cpu = run(workdir, name, "\n".join(lines) + "\n")
    try:
        time, columns = spicerun.read_columns(datafile, ["p0", "p4", "supply"], GAIN_STOP)
    except (ValueError, OSError) as error:
        raise SimulationError(f"{name}: {error}")

    rising = edges.crossings(time, columns["p0"] - columns["p4"], 0.0, rising=True)
    rising = rising[rising > GAIN_SETTLE]
    if rising.size < 8:
        raise SimulationError(f"{name}: the ring gives {rising.size} periods after {GAIN_SETTLE * 1e9:.0f} ns")
    period = np.polyfit(np.arange(rising.size), rising, 1)[0]
    inside = (time >= rising[0]) & (time <= rising[-1])
    supply = np.trapezoid(columns["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return {"frequency": 1 / period, "periods": rising.size - 1, "supply_a": supply, "cpu": cpu}


def ring_bias_gain(workdir, header, netlist, vdd, band, vctrl, pring, vbvar):
    """The ring's frequency gain (Hz/V) from pring and from vbvar, each stepped a few mV from its operating point.

    All three runs start from the same state, so the ring's settling is the same in each and drops out of
    the differences.
    """
    base = ring_gain_run(workdir, header, netlist, vdd, band, vctrl, pring, vbvar, "ring_gain_base")
    stepped = ring_gain_run(workdir, header, netlist, vdd, band, vctrl, pring + HEADER_STEP, vbvar, "ring_gain_pring")
    varied = ring_gain_run(workdir, header, netlist, vdd, band, vctrl, pring, vbvar + VARACTOR_STEP,
                           "ring_gain_vbvar")
    header_gain = (stepped["frequency"] - base["frequency"]) / HEADER_STEP
    varactor_gain = (varied["frequency"] - base["frequency"]) / VARACTOR_STEP
    cpu = base["cpu"] + stepped["cpu"] + varied["cpu"]
    power = vdd * base["supply_a"]
    say(f"ring gain at band {band}, vctrl {vctrl:.4f} V: {base['frequency'] / 1e9:.4f} GHz over {base['periods']} "
        f"periods, {power * 1e3:.2f} mW from the ring's own supply; {header_gain / 1e9:+.2f} GHz/V from pring "
        f"({HEADER_STEP * 1e3:.0f} mV step), {varactor_gain / 1e6:+.1f} MHz/V from vbvar "
        f"({VARACTOR_STEP * 1e3:.0f} mV step); {cpu:.0f} s cpu")
    return {"header_gain": header_gain, "varactor_gain": varactor_gain, "frequency": base["frequency"],
            "power_w": power, "cpu": cpu}
