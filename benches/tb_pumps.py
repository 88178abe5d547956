#!/usr/bin/env python3
"""Block testbench of the bias, the two charge pumps and the loop filter."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "runs", "pumps")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner as corner_header  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
# crossings of the specification's ranges, run once outside ci: process, vdd, temperature, passive scale
CROSSINGS = {
    "ss_cold": ("ss", 0.665, -40, 1.2),
    "ff_hot_low": ("ff", 0.665, 125, 1.2),
    "ss_hot_fast_passives": ("ss", 0.665, 125, 0.8),
    "ff_cold_slow_passives": ("ff", 0.735, -40, 1.2),
}
PARTS = ["bias", "strong", "weak", "filter"]

STRONG_NOMINAL = 200e-6
WEAK_UNIT = 2.5e-6
PULSE = 40e-12
REF_PERIOD = 4e-9
XOR_PERIOD = 2e-9
EDGE = 20e-12
SWEEP_STEPS = 70

# finfets in each kit cell, for the device count
KIT_CELL_DEVICES = {"INVx1": 2, "HB1xp67": 4, "NAND2xp33": 4, "NOR2xp33": 4, "XOR2xp5": 10,
                    "DHLx1": 16, "DFFHQNx1": 24, "DFFASRHQNx1": 33}

# driver of every digital pump input, the same 2-fin inverter as the pfd's output stage
DRIVER = """.subckt driver in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=2
.ends driver
"""


class BenchError(Exception):
    pass


class Checks:
    def __init__(self):
        self.rows = []

    def add(self, name, value, low, high, unit, run):
        if value is None or (isinstance(value, float) and math.isnan(value)):
            ok = False
        else:
            ok = (low is None or value >= low) and (high is None or value <= high)
        self.rows.append((name, value, low, high, unit, run, ok))
        return ok

    def failed(self):
        return [row for row in self.rows if not row[6]]


def corner_text(corner):
    if corner not in CROSSINGS:
        return corner_header.header(corner)
    process, vdd, temp, scale = CROSSINGS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f"* {corner}\n.include {pdk}/asap7/models/ngspice/7nm_{process.upper()}.pm\n.option seed=1\n"
            f".temp {temp}\n.param vdd={vdd}\n.param res_scale={scale}\n.param cap_scale={scale}\n"
            f".param wire_scale=1.0\n")


def corner_vdd(corner):
    if corner in CROSSINGS:
        return CROSSINGS[corner][1]
    return float(corner_header.corners()[corner]["vdd"])


def include(path):
    return f".include {os.path.join(ROOT, path)}\n"


def deck_head(title, corner):
    return (f"{title}\n" + corner_text(corner) + include("circuits/bias.sp") + include("circuits/cp_strong.sp")
            + include("circuits/cp_weak.sp") + include("circuits/filter.sp") + DRIVER)


def run_deck(name, text):
    path = os.path.join(RUN, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    for stale in [f for f in os.listdir(RUN) if f.startswith(name + ".") and f.endswith(".dat")]:
        os.remove(os.path.join(RUN, stale))
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUN, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(RUN, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit code {result.returncode}")
    for line in log.splitlines():
        if re.search(r"(^|\s)(error|aborted|singular)", line, re.IGNORECASE) and "warning" not in line.lower():
            raise BenchError(f"{name}: {line.strip()}")
    return log


def read_data(name, suffix):
    path = os.path.join(RUN, f"{name}.{suffix}.dat")
    if not os.path.exists(path):
        raise BenchError(f"{name}: no data file {suffix}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    if not rows:
        raise BenchError(f"{name}: empty data file {suffix}")
    columns = {key: [row[index] for row in rows] for index, key in enumerate(header)}
    return columns


def stop_time(log, name, expected):
    match = re.search(r"^TEND\s+(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"{name}: no end time reported")
    reached = float(match.group(1))
    if reached < expected * (1 - 1e-6):
        raise BenchError(f"{name}: stopped at {reached:.4g} s of {expected:.4g} s")
    return reached


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index] >= x:
            span = xs[index] - xs[index - 1]
            weight = 0.0 if span == 0 else (x - xs[index - 1]) / span
            return ys[index - 1] + weight * (ys[index] - ys[index - 1])
    raise BenchError(f"value at {x} outside the data")


def integral(times, values, start, stop):
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= stop or t1 == t0:
            continue
        slope = (values[index] - values[index - 1]) / (t1 - t0)
        left, right = max(t0, start), min(t1, stop)
        total += (values[index - 1] + slope * (0.5 * (left + right) - t0)) * (right - left)
    return total


def window(xs, ys, low, high):
    return [y for x, y in zip(xs, ys) if low - 1e-9 <= x <= high + 1e-9]


def sweep_check(columns, name, vdd):
    last = columns["v-sweep"][-1]
    if len(columns["v-sweep"]) < SWEEP_STEPS or last < vdd * (1 - 0.5 / SWEEP_STEPS):
        raise BenchError(f"{name}: sweep stopped at {last:.4g} V of {vdd:.4g} V")


def write_vectors(name, suffix, vectors):
    return f"wrdata {name}.{suffix}.dat {' '.join(vectors)}\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def pulse_train(vdd, starts, invert):
    """Driver input for 40 ps output pulses at the given start times, or for their complement."""
    idle, active = (0.0, vdd) if invert else (vdd, 0.0)
    points = [(0.0, idle)]
    for start in starts:
        points += [(start, idle), (start + EDGE, active), (start + 2 * EDGE, active), (start + 3 * EDGE, idle)]
    return pwl(points)


def square(vdd, period, cycles, start, invert):
    """Driver input for a 50% square wave whose output rises at start + k x period."""
    high, low = (0.0, vdd) if not invert else (vdd, 0.0)
    points = [(0.0, low)]
    for cycle in range(cycles):
        rise = start + cycle * period - EDGE / 2
        fall = rise + period / 2
        points += [(rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    return pwl(points)


# bias

def bench_bias(corner, vdd, checks, report):
    results = {}
    for ramp_name, ramp in (("fast", 1e-9), ("slow", 100e-9)):
        name = f"bias_{corner}_{ramp_name}"
        stop = 3e-6
        text = deck_head(f"bias start-up, {ramp_name} supply ramp, {corner}", corner) + f"""
vsupply vdd 0 pwl(0 0 {ramp:g} {vdd})
vbiassupply vddbias vdd 0
xbias nbias pbias pring vmid vref_duty 0 vddbias 0 bias

* users: one mirror of each kind, the ring's header on pbias, and the filter precharging through vmid
vmirrorn mirrorn 0 {vdd / 2}
Nmirrorn mirrorn nbias 0 0 nmos_lvt l=40n nfin=4
vmirrorp mirrorp 0 {vdd / 2}
Nmirrorp mirrorp pbias vdd vdd pmos_lvt l=40n nfin=4
vheader header 0 {vdd - 0.1}
Nheader header pbias vdd vdd pmos_lvt l=40n nfin=8000
vpre pre 0 pwl(0 0 {ramp:g} {vdd})
xfilter vctrl vmid pre vdd 0 filter
cwnbias nbias 0 {{1f*wire_scale}}
cwpbias pbias 0 {{1f*wire_scale}}
cwvmid vmid 0 {{1f*wire_scale}}
cwvref vref_duty 0 {{1f*wire_scale}}
cwvctrl vctrl 0 {{1f*wire_scale}}
cwpre pre 0 {{1f*wire_scale}}

.options method=trap
.control
tran 0.2n {stop:g} 0 1n
let tend = time[length(time)-1]
echo TEND $&tend
let ibias = -i(vbiassupply)
let imirrorn = -i(vmirrorn)
let imirrorp = i(vmirrorp)
set wr_singlescale
set wr_vecnames
{write_vectors(name, "tran", ["v(nbias)", "v(pbias)", "v(vmid)", "v(vref_duty)", "v(vctrl)", "ibias", "imirrorn",
                              "imirrorp"])}
.endc
.end
"""
        log = run_deck(name, text)
        stop_time(log, name, stop)
        data = read_data(name, "tran")
        time = data["time"]
        final = {}
        for key in ("v(nbias)", "v(pbias)", "v(vmid)", "v(vref_duty)", "v(vctrl)", "ibias", "imirrorn", "imirrorp"):
            values = window(time, data[key], stop - 100e-9, stop)
            final[key] = sum(values) / len(values)
        settled = None
        for t, value in zip(time, data["v(nbias)"]):
            if abs(value - final["v(nbias)"]) > 0.01 * final["v(nbias)"]:
                settled = None
            elif settled is None:
                settled = t
        precharged = None
        for t, value in zip(time, data["v(vctrl)"]):
            if abs(value - vdd / 2) > 5e-3:
                precharged = None
            elif precharged is None:
                precharged = t
        results[ramp_name] = {
            "in_fin": final["imirrorn"] / 4,
            "ip_fin": final["imirrorp"] / 4,
            "nbias": final["v(nbias)"],
            "pbias": final["v(pbias)"],
            "vmid": final["v(vmid)"],
            "vref": final["v(vref_duty)"],
            "power": final["ibias"] * vdd,
            "start": settled,
            "precharge": precharged,
        }

    for ramp_name, res in results.items():
        run = f"bias_{corner}_{ramp_name}"
        checks.add(f"bias nbias mirror, {ramp_name} ramp", res["in_fin"] * 1e6, 1.75, 3.25, "uA/fin", run)
        checks.add(f"bias pbias mirror, {ramp_name} ramp", res["ip_fin"] * 1e6, 1.75, 3.25, "uA/fin", run)
        checks.add(f"bias power, {ramp_name} ramp", res["power"] * 1e3, 0, 0.2, "mW", run)
        checks.add(f"bias vmid error, {ramp_name} ramp", (res["vmid"] - vdd / 2) * 1e3, -5, 5, "mV", run)
        checks.add(f"bias vref_duty error, {ramp_name} ramp", (res["vref"] - vdd / 2) * 1e3, -5, 5, "mV", run)
        checks.add(f"bias start time, {ramp_name} ramp", None if res["start"] is None else res["start"] * 1e9,
                   0, 1000, "ns", run)
        checks.add(f"filter precharged to 5 mV within the run, {ramp_name} ramp",
                   None if res["precharge"] is None else res["precharge"] * 1e6, 0, 3, "us", run)
    fast, slow = results["fast"], results["slow"]
    checks.add("bias same state after both ramps", abs(fast["nbias"] - slow["nbias"]) * 1e3, 0, 1, "mV",
               f"bias_{corner}_fast, bias_{corner}_slow")
    report.append((corner, "bias", results))


# pump dc

def dc_deck(title, corner, vdd, body, states, name):
    text = deck_head(title, corner) + f"""
vsupply vdd 0 {vdd}
xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias
vctrlsource vctrl 0 {vdd / 2}
{body}
.control
set wr_singlescale
set wr_vecnames
"""
    for label, settings in states:
        for source, value in settings.items():
            text += f"alter {source} = {value}\n"
        text += f"dc vctrlsource 0 {vdd} {vdd / SWEEP_STEPS:.6g}\nlet iout = i(vctrlsource)\n"
        text += write_vectors(name, label, ["iout"])
    text += ".endc\n.end\n"
    return text


def match_over_window(volts, up, down, vdd):
    worst = 0.0
    for v, a, b in zip(volts, up, down):
        if 0.2 - 1e-9 <= v <= vdd - 0.2 + 1e-9:
            worst = max(worst, abs(a - b) / (0.5 * (a + b)))
    return worst


def off_current(data, volts, vdd):
    currents = data["offup"]["iout"] + data["offdn"]["iout"]
    in_window = window(volts, data["offup"]["iout"], 0.2, vdd - 0.2) + window(volts, data["offdn"]["iout"], 0.2,
                                                                             vdd - 0.2)
    return max(abs(value) for value in in_window), max(abs(value) for value in currents)


def bench_strong_dc(corner, vdd, checks, report):
    name = f"strong_dc_{corner}"
    body = """vup up 0 0
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 0
ven en 0 0
xpump up upb dn dnb en vctrl nbias pbias vdd 0 cp_strong
"""
    on, off = vdd, 0
    states = [
        ("up", {"vup": on, "vupb": off, "vdn": off, "vdnb": on, "ven": on}),
        ("dn", {"vup": off, "vupb": on, "vdn": on, "vdnb": off, "ven": on}),
        ("idle", {"vup": off, "vupb": on, "vdn": off, "vdnb": on, "ven": on}),
        ("offup", {"vup": on, "vupb": off, "vdn": off, "vdnb": on, "ven": off}),
        ("offdn", {"vup": off, "vupb": on, "vdn": on, "vdnb": off, "ven": off}),
    ]
    run_deck(name, dc_deck(f"cp_strong currents against vctrl, {corner}", corner, vdd, body, states, name))
    data = {label: read_data(name, label) for label, _ in states}
    for label in data:
        sweep_check(data[label], name, vdd)
    volts = data["up"]["v-sweep"]
    up = data["up"]["iout"]
    down = [-value for value in data["dn"]["iout"]]
    idle = data["idle"]["iout"]
    leak, leak_rail = off_current(data, volts, vdd)
    up_window, down_window = window(volts, up, 0.2, vdd - 0.2), window(volts, down, 0.2, vdd - 0.2)
    match = match_over_window(volts, up, down, vdd)
    mid = interpolate(volts, up, vdd / 2), interpolate(volts, down, vdd / 2)
    checks.add("cp_strong up at vdd/2", mid[0] * 1e6, 150, 250, "uA", name)
    checks.add("cp_strong dn at vdd/2", mid[1] * 1e6, 150, 250, "uA", name)
    checks.add("cp_strong least current in window", min(up_window + down_window) * 1e6, 150, None, "uA", name)
    checks.add("cp_strong up/dn match in window", match * 100, 0, 5, "%", name)
    checks.add("cp_strong current while en low, in window", leak * 1e9, 0, 200, "nA", name)
    checks.add("cp_strong idle current in window", max(abs(v) for v in window(volts, idle, 0.2, vdd - 0.2)) * 1e9,
               0, 200, "nA", name)
    report.append((corner, "strong_dc", {
        "volts": volts, "up": up, "dn": down, "match": match, "leak": leak, "leak_rail": leak_rail, "mid": mid,
        "low": (interpolate(volts, up, 0.2), interpolate(volts, down, 0.2)),
        "high": (interpolate(volts, up, vdd - 0.2), interpolate(volts, down, vdd - 0.2)),
    }))


def bench_weak_dc(corner, vdd, checks, report):
    name = f"weak_dc_{corner}"
    body = """vx x 0 0
vxb xb 0 0
ven en 0 0
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
xpump x xb en icp0 icp1 icp2 vctrl nbias pbias vdd 0 cp_weak
"""
    states = []
    for code in range(8):
        bits = {f"vicp{bit}": vdd if code >> bit & 1 else 0 for bit in range(3)}
        states.append((f"up{code}", dict(bits, vx=vdd, vxb=0, ven=vdd)))
        states.append((f"dn{code}", dict(bits, vx=0, vxb=vdd, ven=vdd)))
    full = {f"vicp{bit}": vdd for bit in range(3)}
    states.append(("offup", dict(full, vx=vdd, vxb=0, ven=0)))
    states.append(("offdn", dict(full, vx=0, vxb=vdd, ven=0)))
    run_deck(name, dc_deck(f"cp_weak currents against vctrl for every code, {corner}", corner, vdd, body, states, name))
    data = {label: read_data(name, label) for label, _ in states}
    for label in data:
        sweep_check(data[label], name, vdd)
    volts = data["up0"]["v-sweep"]
    codes = []
    worst_match = 0.0
    for code in range(8):
        up = data[f"up{code}"]["iout"]
        down = [-value for value in data[f"dn{code}"]["iout"]]
        match = match_over_window(volts, up, down, vdd)
        worst_match = max(worst_match, match)
        nominal = WEAK_UNIT * (4 + code)
        mid = interpolate(volts, up, vdd / 2), interpolate(volts, down, vdd / 2)
        codes.append({"code": code, "nominal": nominal, "mid": mid, "match": match, "up": up, "dn": down,
                      "low": (interpolate(volts, up, 0.2), interpolate(volts, down, 0.2)),
                      "high": (interpolate(volts, up, vdd - 0.2), interpolate(volts, down, vdd - 0.2))})
        checks.add(f"cp_weak icp={code} up/dn match in window", match * 100, 0, 2, "%", name)
        checks.add(f"cp_weak icp={code} up at vdd/2 against 2.5 uA x (4 + icp)", mid[0] / nominal, 0.75, 1.25,
                   "ratio", name)
    steps = [codes[k + 1]["mid"][0] - codes[k]["mid"][0] for k in range(7)]
    checks.add("cp_weak least code step at vdd/2", min(steps) * 1e6, 0.5 * WEAK_UNIT * 1e6, None, "uA", name)
    leak, leak_rail = off_current(data, volts, vdd)
    checks.add("cp_weak current while en low, in window", leak * 1e9, 0, 20, "nA", name)
    report.append((corner, "weak_dc", {"volts": volts, "codes": codes, "match": worst_match, "leak": leak,
                                       "leak_rail": leak_rail}))


# pump transients

def bench_strong_tran(corner, vdd, checks, report):
    segments = ["both", "up", "dn", "off"]
    cycles = 5
    first = 1e-9
    rows = []
    for vstart_name, vstart in (("low", 0.2), ("mid", vdd / 2), ("high", vdd - 0.2)):
        name = f"strong_tran_{corner}_{vstart_name}"
        starts = {"up": [], "dn": []}
        for index, segment in enumerate(segments):
            for cycle in range(cycles):
                t0 = first + (index * cycles + cycle) * REF_PERIOD
                if segment in ("both", "up", "off"):
                    starts["up"].append(t0)
                if segment in ("both", "dn", "off"):
                    starts["dn"].append(t0)
        en_off = first + 3 * cycles * REF_PERIOD - REF_PERIOD / 2
        stop = first + len(segments) * cycles * REF_PERIOD
        text = deck_head(f"cp_strong switching at 250 MHz into the filter, vctrl from {vstart:.3f} V, {corner}",
                         corner) + f"""
vsupply vdd 0 {vdd}
xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias
vupin upin 0 {pulse_train(vdd, starts['up'], False)}
vupbin upbin 0 {pulse_train(vdd, starts['up'], True)}
vdnin dnin 0 {pulse_train(vdd, starts['dn'], False)}
vdnbin dnbin 0 {pulse_train(vdd, starts['dn'], True)}
xdriveup upin up vdd 0 driver
xdriveupb upbin upb vdd 0 driver
xdrivedn dnin dn vdd 0 driver
xdrivednb dnbin dnb vdd 0 driver
ven en 0 pwl(0 {vdd} {en_off:.6g} {vdd} {en_off + EDGE:.6g} 0)
vpumpsupply vddpump vdd 0
xpump up upb dn dnb en pumpout nbias pbias vddpump 0 cp_strong
vcharge pumpout vctrl 0
xfilter vctrl vmid 0 vdd 0 filter
cwup up 0 {{1f*wire_scale}}
cwupb upb 0 {{1f*wire_scale}}
cwdn dn 0 {{1f*wire_scale}}
cwdnb dnb 0 {{1f*wire_scale}}
cwen en 0 {{1f*wire_scale}}
cwvctrl vctrl 0 {{1f*wire_scale}}
cwvmid vmid 0 {{1f*wire_scale}}
.ic v(vctrl)={vstart} v(xfilter.vz)={vstart}
.options method=trap
.control
tran 1p {stop:g} 0 5p
let tend = time[length(time)-1]
echo TEND $&tend
let icharge = i(vcharge)
let isupply = -i(vpumpsupply)
set wr_singlescale
set wr_vecnames
{write_vectors(name, "tran", ["icharge", "v(vctrl)", "isupply"])}
.endc
.end
"""
        log = run_deck(name, text)
        stop_time(log, name, stop)
        data = read_data(name, "tran")
        time, current = data["time"], data["icharge"]
        charges = {}
        for index, segment in enumerate(segments):
            per_cycle = []
            for cycle in range(1, cycles):
                t0 = first + (index * cycles + cycle) * REF_PERIOD
                per_cycle.append(integral(time, current, t0 - REF_PERIOD / 2, t0 + REF_PERIOD / 2))
            charges[segment] = sum(per_cycle) / len(per_cycle)
        start, end = first + REF_PERIOD / 2, first + (cycles - 0.5) * REF_PERIOD
        charges["power"] = integral(time, data["isupply"], start, end) / (end - start) * vdd
        rows.append((vstart_name, vstart, charges, name))
        unit = STRONG_NOMINAL * PULSE
        checks.add(f"cp_strong up pulse charge against 200 uA x 40 ps, vctrl {vstart:.3f} V",
                   charges["up"] / unit, 0.6, 1.25, "ratio", name)
        checks.add(f"cp_strong dn pulse charge against 200 uA x 40 ps, vctrl {vstart:.3f} V",
                   -charges["dn"] / unit, 0.6, 1.25, "ratio", name)
        checks.add(f"cp_strong net charge with both pulses, vctrl {vstart:.3f} V",
                   charges["both"] / charges["up"] * 100, -10, 10, "% of up pulse", name)
        checks.add(f"cp_strong average current while en low, vctrl {vstart:.3f} V",
                   abs(charges["off"]) / REF_PERIOD * 1e9, 0, 200, "nA", name)
    report.append((corner, "strong_tran", rows))


def bench_weak_tran(corner, vdd, checks, report):
    code = 4
    cycles_off, cycles_on = 4, 10
    first = 1e-9
    rows = []
    iw_nominal = WEAK_UNIT * (4 + code)
    for vstart_name, vstart in (("low", 0.2), ("mid", vdd / 2), ("high", vdd - 0.2)):
        name = f"weak_tran_{corner}_{vstart_name}"
        cycles = cycles_off + cycles_on
        en_on = first + cycles_off * XOR_PERIOD + XOR_PERIOD / 4
        stop = first + cycles * XOR_PERIOD
        bits = [vdd if code >> bit & 1 else 0 for bit in range(3)]
        text = deck_head(f"cp_weak switching at 500 MHz into the filter, vctrl from {vstart:.3f} V, {corner}",
                         corner) + f"""
vsupply vdd 0 {vdd}
xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias
vxin xin 0 {square(vdd, XOR_PERIOD, cycles, first, False)}
vxbin xbin 0 {square(vdd, XOR_PERIOD, cycles, first, True)}
xdrivex xin x vdd 0 driver
xdrivexb xbin xb vdd 0 driver
ven en 0 pwl(0 0 {en_on:.6g} 0 {en_on + EDGE:.6g} {vdd})
vicp0 icp0 0 {bits[0]}
vicp1 icp1 0 {bits[1]}
vicp2 icp2 0 {bits[2]}
vpumpsupply vddpump vdd 0
xpump x xb en icp0 icp1 icp2 pumpout nbias pbias vddpump 0 cp_weak
vcharge pumpout vctrl 0
xfilter vctrl vmid 0 vdd 0 filter
cwx x 0 {{1f*wire_scale}}
cwxb xb 0 {{1f*wire_scale}}
cwen en 0 {{1f*wire_scale}}
cwicp0 icp0 0 {{1f*wire_scale}}
cwicp1 icp1 0 {{1f*wire_scale}}
cwicp2 icp2 0 {{1f*wire_scale}}
cwvctrl vctrl 0 {{1f*wire_scale}}
cwvmid vmid 0 {{1f*wire_scale}}
.ic v(vctrl)={vstart} v(xfilter.vz)={vstart}
.options method=trap
.control
tran 1p {stop:g} 0 5p
let tend = time[length(time)-1]
echo TEND $&tend
let icharge = i(vcharge)
let isupply = -i(vpumpsupply)
set wr_singlescale
set wr_vecnames
{write_vectors(name, "tran", ["icharge", "v(vctrl)", "isupply"])}
.endc
.end
"""
        log = run_deck(name, text)
        stop_time(log, name, stop)
        data = read_data(name, "tran")
        time, current = data["time"], data["icharge"]
        off = []
        for cycle in range(1, cycles_off):
            rise = first + cycle * XOR_PERIOD
            off.append(integral(time, current, rise, rise + XOR_PERIOD))
        high, low, net = [], [], []
        for cycle in range(cycles_off + 2, cycles):
            rise = first + cycle * XOR_PERIOD
            high.append(integral(time, current, rise, rise + XOR_PERIOD / 2))
            low.append(integral(time, current, rise + XOR_PERIOD / 2, rise + XOR_PERIOD))
            net.append(high[-1] + low[-1])
        start = first + (cycles_off + 2) * XOR_PERIOD
        charge = {"high": sum(high) / len(high), "low": sum(low) / len(low), "net": sum(net) / len(net),
                  "off": sum(off) / len(off),
                  "power": integral(time, data["isupply"], start, stop) / (stop - start) * vdd}
        half = 0.5 * (charge["high"] - charge["low"])
        rows.append((vstart_name, vstart, charge, name))
        checks.add(f"cp_weak half-cycle charge against iw x 1 ns, vctrl {vstart:.3f} V",
                   half / (iw_nominal * XOR_PERIOD / 2), 0.75, 1.25, "ratio", name)
        checks.add(f"cp_weak net charge a cycle, vctrl {vstart:.3f} V", charge["net"] / half * 100, -2, 2,
                   "% of half cycle", name)
        checks.add(f"cp_weak average current while en low, vctrl {vstart:.3f} V",
                   abs(charge["off"]) / XOR_PERIOD * 1e9, 0, 20, "nA", name)
    report.append((corner, "weak_tran", rows))


# matching loop step

def bench_loop(corner, vdd, checks, report, block):
    name = f"{block}_loop_{corner}"
    start, step, stop = vdd / 2 - 0.01, 0.02, 300e-9
    if block == "cp_strong":
        pump = "xpump 0 vdd 0 vdd 0 vctrl nbias pbias vdd 0 cp_strong"
    else:
        pump = "xpump 0 vdd 0 0 0 vdd vctrl nbias pbias vdd 0 cp_weak"
    text = deck_head(f"{block} matching loop, 20 mV step on vctrl with the pump idle, {corner}", corner) + f"""
vsupply vdd 0 {vdd}
xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias
vctrlsource vctrl 0 pwl(0 {start} 50n {start} {50e-9 + EDGE:.6g} {start + step})
{pump}
.options method=trap
.control
tran 10p {stop:g} 0 0.1n
let tend = time[length(time)-1]
echo TEND $&tend
set wr_singlescale
set wr_vecnames
{write_vectors(name, "tran", ["v(xpump.rep)"])}
.endc
.end
"""
    log = run_deck(name, text)
    stop_time(log, name, stop)
    data = read_data(name, "tran")
    time, rep = data["time"], data["v(xpump.rep)"]
    before = sum(window(time, rep, 40e-9, 50e-9)) / len(window(time, rep, 40e-9, 50e-9))
    after = sum(window(time, rep, stop - 20e-9, stop)) / len(window(time, rep, stop - 20e-9, stop))
    moved = after - before
    overshoot = (max(window(time, rep, 50e-9, stop)) - after) / moved
    settle = 0.0
    for t, value in zip(time, rep):
        if t > 50e-9 and abs(value - after) > 0.1 * abs(moved):
            settle = t - 50e-9
    checks.add(f"{block} matching loop follows a 20 mV step", moved / step, 0.9, 1.1, "ratio", name)
    checks.add(f"{block} matching loop overshoot", overshoot * 100, None, 25, "%", name)
    checks.add(f"{block} matching loop settling to 10%", settle * 1e9, 0, 150, "ns", name)
    report.append((corner, "loop", {"block": block, "offset": before - start, "overshoot": overshoot,
                                    "settle": settle, "name": name}))


def bench_strong_loop(corner, vdd, checks, report):
    bench_loop(corner, vdd, checks, report, "cp_strong")


def bench_weak_loop(corner, vdd, checks, report):
    bench_loop(corner, vdd, checks, report, "cp_weak")


# precharge switch

def bench_filter(corner, vdd, checks, report):
    name = f"filter_{corner}"
    text = deck_head(f"precharge switch on resistance and leakage, {corner}", corner) + f"""
vsupply vdd 0 {vdd}
vmidsource vmid 0 {vdd / 2}
vpre pre 0 {vdd}
vctrlsource vctrl 0 {vdd / 2}
xfilter vctrl vmid pre vdd 0 filter
.control
set wr_singlescale
set wr_vecnames
dc vctrlsource 0 {vdd} {vdd / SWEEP_STEPS:.6g}
let iout = i(vctrlsource)
{write_vectors(name, "on", ["iout"])}
alter vpre = 0
dc vctrlsource 0 {vdd} {vdd / SWEEP_STEPS:.6g}
let iout = i(vctrlsource)
{write_vectors(name, "off", ["iout"])}
.endc
.end
"""
    run_deck(name, text)
    on, off = read_data(name, "on"), read_data(name, "off")
    sweep_check(on, name, vdd)
    sweep_check(off, name, vdd)
    volts = on["v-sweep"]
    middle = min(range(1, len(volts) - 1), key=lambda index: abs(volts[index] - vdd / 2))
    slope = (on["iout"][middle + 1] - on["iout"][middle - 1]) / (volts[middle + 1] - volts[middle - 1])
    ron_mid = -1 / slope
    chord = [(v - vdd / 2) / -i for v, i in zip(volts, on["iout"]) if abs(v - vdd / 2) > 0.02 and i]
    chord_window = [(v - vdd / 2) / -i for v, i in zip(volts, on["iout"])
                    if abs(v - vdd / 2) > 0.02 and i and 0.2 - 1e-9 <= v <= vdd - 0.2 + 1e-9]
    leak_window = max(abs(i) for i in window(volts, off["iout"], 0.2, vdd - 0.2))
    leak_rail = max(abs(i) for i in off["iout"])
    checks.add("filter switch on resistance at vdd/2", ron_mid / 1e3, 0, 2, "kohm", name)
    checks.add("filter switch leakage open, worst in window", leak_window * 1e9, 0, 1, "nA", name)
    report.append((corner, "filter", {"ron_mid": ron_mid, "ron_window": max(chord_window), "ron_rail": max(chord),
                                      "leak_window": leak_window, "leak_rail": leak_rail}))


# device counts

def device_count(block):
    own, kit = 0, 0
    with open(os.path.join(ROOT, "circuits", block + ".sp")) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0][0] == "N":
                own += 1
            elif fields[0][0] in "Xx":
                cell = re.sub(r"_ASAP7_75t_R$", "", fields[-1])
                if cell not in KIT_CELL_DEVICES:
                    raise BenchError(f"{block}: unknown cell {cell}")
                kit += KIT_CELL_DEVICES[cell]
    return own, kit


# printing

def print_report(report, checks, corners):
    print("himmel-tick bias, pumps and filter, schematic, decks in build/runs/pumps")
    for corner, part, data in report:
        if part == "bias":
            print(f"\nbias start-up, {corner} (decks bias_{corner}_fast and bias_{corner}_slow)")
            print(f"  {'ramp':6} {'nbias V':>8} {'pbias V':>8} {'n uA/fin':>9} {'p uA/fin':>9} {'vmid V':>7} "
                  f"{'vref V':>7} {'power uW':>9} {'start ns':>9} {'prech us':>9}")
            for ramp, res in data.items():
                start = "none" if res["start"] is None else f"{res['start'] * 1e9:.0f}"
                prech = "none" if res["precharge"] is None else f"{res['precharge'] * 1e6:.2f}"
                print(f"  {ramp:6} {res['nbias']:8.4f} {res['pbias']:8.4f} {res['in_fin'] * 1e6:9.3f} "
                      f"{res['ip_fin'] * 1e6:9.3f} {res['vmid']:7.4f} {res['vref']:7.4f} {res['power'] * 1e6:9.1f} "
                      f"{start:>9} {prech:>9}")
        elif part == "strong_dc":
            print(f"\ncp_strong currents, {corner} (deck strong_dc_{corner})")
            print(f"  {'vctrl':>8} {'up uA':>8} {'dn uA':>8}")
            for label, pair in (("0.2 V", data["low"]), ("vdd/2", data["mid"]), ("vdd-0.2", data["high"])):
                print(f"  {label:>8} {pair[0] * 1e6:8.1f} {pair[1] * 1e6:8.1f}")
            print(f"  match over window {data['match'] * 100:.2f} %, current with en low {data['leak'] * 1e9:.3f} nA "
                  f"in the window, {data['leak_rail'] * 1e9:.3f} nA rail to rail")
            print(f"  rail to rail:\n  {'vctrl':>8} {'up uA':>8} {'dn uA':>8}")
            for index, (v, a, b) in enumerate(zip(data["volts"], data["up"], data["dn"])):
                if index % 5 == 0:
                    print(f"  {v:8.3f} {a * 1e6:8.1f} {b * 1e6:8.1f}")
        elif part == "weak_dc":
            print(f"\ncp_weak currents, {corner} (deck weak_dc_{corner})")
            print(f"  {'icp':>3} {'nominal':>8} {'up 0.2':>8} {'dn 0.2':>8} {'up mid':>8} {'dn mid':>8} "
                  f"{'up high':>8} {'dn high':>8} {'match %':>8}")
            for row in data["codes"]:
                print(f"  {row['code']:3d} {row['nominal'] * 1e6:8.1f} {row['low'][0] * 1e6:8.2f} "
                      f"{row['low'][1] * 1e6:8.2f} {row['mid'][0] * 1e6:8.2f} {row['mid'][1] * 1e6:8.2f} "
                      f"{row['high'][0] * 1e6:8.2f} {row['high'][1] * 1e6:8.2f} {row['match'] * 100:8.2f}")
            print(f"  currents in uA, high = vdd - 0.2 V, current with en low {data['leak'] * 1e9:.3f} nA in the "
                  f"window, {data['leak_rail'] * 1e9:.3f} nA rail to rail")
            for direction in ("up", "dn"):
                print(f"  {direction} current rail to rail, uA:\n  {'vctrl':>6}"
                      + "".join(f"{'icp=' + str(code):>8}" for code in range(8)))
                for index, v in enumerate(data["volts"]):
                    if index % 5 == 0:
                        print(f"  {v:6.3f}" + "".join(f"{row[direction][index] * 1e6:8.2f}" for row in data["codes"]))
        elif part == "strong_tran":
            print(f"\ncp_strong charge a reference cycle, 40 ps pulses at 250 MHz into the filter, {corner}")
            print(f"  {'deck':34} {'vctrl V':>8} {'up fC':>8} {'dn fC':>8} {'both fC':>8} {'en low fC':>9} "
                  f"{'power uW':>9}")
            for _, vstart, charge, name in data:
                print(f"  {name:34} {vstart:8.3f} {charge['up'] * 1e15:8.3f} {charge['dn'] * 1e15:8.3f} "
                      f"{charge['both'] * 1e15:8.3f} {charge['off'] * 1e15:9.4f} {charge['power'] * 1e6:9.1f}")
            print("  power is the pump's own supply over the cycles with both pulses")
        elif part == "weak_tran":
            print(f"\ncp_weak charge, 500 MHz square waves into the filter, icp = 4, {corner}")
            print(f"  {'deck':32} {'vctrl V':>8} {'x high fC':>9} {'x low fC':>9} {'net fC':>8} {'offset ps':>9} "
                  f"{'en low fC':>9} {'power uW':>9}")
            for _, vstart, charge, name in data:
                half = 0.5 * (charge["high"] - charge["low"]) / (XOR_PERIOD / 2)
                offset = -charge["net"] / (2 * half) * 1e12
                print(f"  {name:32} {vstart:8.3f} {charge['high'] * 1e15:9.3f} {charge['low'] * 1e15:9.3f} "
                      f"{charge['net'] * 1e15:8.3f} {offset:9.2f} {charge['off'] * 1e15:9.4f} "
                      f"{charge['power'] * 1e6:9.1f}")
            print("  offset is the static phase offset of div_q that cancels the net charge, net / (2 x iw)")
        elif part == "loop":
            print(f"\n{data['block']} matching loop, {corner} (deck {data['name']}): rep - vctrl "
                  f"{data['offset'] * 1e3:.1f} mV before the step, overshoot {data['overshoot'] * 100:.1f} %, "
                  f"settled to 10% in {data['settle'] * 1e9:.1f} ns")
        elif part == "filter":
            print(f"\nprecharge switch, {corner} (deck filter_{corner})")
            print(f"  on resistance {data['ron_mid']:.0f} ohm at vdd/2, worst chord {data['ron_window']:.0f} ohm in "
                  f"the window, {data['ron_rail']:.0f} ohm rail to rail")
            print(f"  open leakage worst {data['leak_window'] * 1e12:.1f} pA in the window, "
                  f"{data['leak_rail'] * 1e12:.1f} pA rail to rail")

    print("\nFinFETs (own devices + kit-cell devices)")
    total = 0
    for block in ("bias", "cp_strong", "cp_weak", "filter"):
        own, kit = device_count(block)
        total += own + kit
        print(f"  {block:10} {own:3d} + {kit:2d}")
    print(f"  {'total':10} {total:3d}")

    print(f"\nchecks ({', '.join(corners)})")
    for name, value, low, high, unit, run, ok in checks.rows:
        limit = ("" if low is None else f">= {low:g}") + (" " if low is not None and high is not None else "") + \
            ("" if high is None else f"<= {high:g}")
        shown = "none" if value is None else f"{value:.4g}"
        print(f"  {'pass' if ok else 'FAIL'}  {name}: {shown} {unit} ({limit}) [{run}]")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", help="corners to run, all three by default")
    parser.add_argument("--part", action="append", choices=PARTS, help="run only these parts (repeatable)")
    parser.add_argument("--crossings", action="store_true", help="run the crossing corners instead")
    args = parser.parse_args()
    parts = args.part or PARTS
    known = list(CROSSINGS) if args.crossings else CORNERS
    corners = args.corners or known
    for name in corners:
        if name not in known:
            parser.error(f"unknown corner {name}, choose from {', '.join(known)}")

    os.makedirs(RUN, exist_ok=True)
    shutil.copyfile(os.path.join(ROOT, "benches", "spiceinit"), os.path.join(RUN, ".spiceinit"))

    checks, report = Checks(), []
    failures = []
    for corner in corners:
        vdd = corner_vdd(corner)
        steps = {"bias": [bench_bias], "strong": [bench_strong_dc, bench_strong_loop, bench_strong_tran],
                 "weak": [bench_weak_dc, bench_weak_loop, bench_weak_tran], "filter": [bench_filter]}
        for part in parts:
            for step in steps[part]:
                try:
                    step(corner, vdd, checks, report)
                except BenchError as error:
                    failures.append(str(error))
                    checks.add(f"{step.__name__} ran", None, None, None, "", corner)
    print_report(report, checks, corners)
    for failure in failures:
        print(f"  FAIL  run stopped short: {failure}")
    bad = checks.failed()
    print(f"\n{len(checks.rows) - len(bad)} of {len(checks.rows)} checks pass")
    return 1 if bad or failures else 0


if __name__ == "__main__":
    sys.exit(main())
