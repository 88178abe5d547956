"""Transistor block simulations at one corner, which fit the settling run's behavioural oscillator and divider."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
from model import edges  # noqa: E402

TARGET = 4.0e9
NDIV = 16
MARGIN = 0.2
TMAX = 2e-12

# ring sweep: a settling hold at the bottom, then vctrl up and down again
SWEEP_LOW = 0.1
SWEEP_SETTLE = 1.0e-9
# The ring's first operating point leaves the header's gate (pring) about 10 mV low at ff_cold, and
# it recovers with a time constant near 5 ns, so the first sweep holds longer. Later sweeps start from
# the state at the end of the sweep before.
FIRST_SETTLE = 12e-9
SWEEP_RAMP = 3.0e-9
SEARCH_RUNS = 5
# first move only; a higher code switches bank capacitance off
STEP_GUESS = 0.0125

# KLU finds the ring's operating point at code 32 but not at most other codes, so the first sweep
# solves it there, and every sweep sets its band in the first picoseconds
OPERATING_BAND = 32
# nets driven by the deck's sources, which take no .ic
DRIVEN = {"vdd", "vctrl", "trim_lo", "trim_hi", "vsig"} | {f"b{i}" for i in range(6)}
BIT_MOVE = 10e-12
BIT_EDGE = 10e-12

NODES = [f"p{k}" for k in range(8)]


class BlockError(Exception):
    pass


def say(text):
    print(f"blocks: {text}", flush=True)


def run(workdir, name, text, probes, stop):
    """Run one deck; returns its time axis, the probes' columns and its CPU seconds. A run short of stop fails."""
    deck = os.path.join(workdir, f"{name}.sp")
    datafile = os.path.join(workdir, f"{name}.dat")
    with open(deck, "w") as handle:
        handle.write(text)
    if os.path.exists(datafile):
        os.remove(datafile)
    log = os.path.join(workdir, f"{name}.log")
    returncode, cpu = spicerun.ngspice(deck, workdir, log)
    with open(log) as handle:
        output = handle.read()
    if returncode != 0 or "imestep too small" in output or not os.path.exists(datafile):
        raise BlockError(f"{name}: ngspice failed (exit {returncode}), see {log}")
    try:
        time, columns = spicerun.read_columns(datafile, probes, stop)
    except ValueError as error:
        raise BlockError(f"{name}: {error}")
    return time, columns, cpu


def start_state(vdd):
    """Ring nodes at one instant of the cycle, and every buffer's bit-4 trim capacitor at vdd.

    Held by .ic for the operating point only. At ff_cold Newton finds no operating point from the ring's
    symmetric state, nor while the trim capacitors float behind their open switches.
    """
    state = {f"p{k}": vdd / 2 * (1 - np.cos(np.pi * k / 4)) for k in range(8)}
    state.update({f"xbuf{k}.c4": vdd for k in range(8)})
    return state


def wrap(command, words, width=8):
    return [f"{command} " + " ".join(words[:width])] + ["+ " + " ".join(words[k:k + width])
                                                         for k in range(width, len(words), width)]


def final_state(path):
    """Every node voltage at the end of a run, from its raw file, for the next sweep's .ic."""
    vectors = spicerun.read_raw(path)
    vectors.pop("time")
    return {node: float(values[-1]) for node, values in vectors.items()
            if "#" not in node and "(" not in node and node not in DRIVEN}


def band_sources(band, vdd, origin=OPERATING_BAND):
    """Band bits that move from code origin to band after the operating point."""
    lines = []
    for i in range(6):
        start, end = vdd * ((origin >> i) & 1), vdd * ((band >> i) & 1)
        lines.append(f"Vb{i} b{i} 0 PWL(0 {start} {BIT_MOVE:.3e} {start} {BIT_MOVE + BIT_EDGE:.3e} {end})")
    return lines


def ring_deck(header, netlist, vdd, band, control, stop, datafile, start=None, keep=False):
    """Ring with its bank, varactors, the eight buffers and the bias block's pring; control is a PWL list.

    start is the (band, node voltages) to begin from; without it the ring starts at code 32 from
    start_state. With keep, every node is saved and written to a raw file beside datafile.
    """
    origin, initial = start if start else (OPERATING_BAND, start_state(vdd))
    points = " ".join(f"{t:.6e} {v:.5f}" for t, v in control)
    lines = [
        f"* ring at band {band}",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vlo trim_lo 0 0",
        "Vhi trim_hi 0 {vdd}",
        "Vsig vsig 0 {vdd/2}",
        f"Vctrl vctrl 0 PWL({points})",
        *band_sources(band, vdd, origin),
        "",
        "Xbias nbias pbias pring vmid vref_duty 0 vdd 0 bias",
        "Xring vctrl b0 b1 b2 b3 b4 b5 0 pring " + " ".join(NODES) + " vdd 0 ring",
    ]
    for k in range(8):
        output = f"ph{k // 2}" if k % 2 == 0 else f"c{k // 2}"
        lines.append(f"Xbuf{k} p{k} trim_lo trim_lo trim_lo trim_lo trim_hi {output} vdd 0 outbuf")
    for k in range(4):
        lines += [f"Nadc{k} vsig ph{k} hold{k} 0 nmos_lvt l=20n nfin=32",
                  f"Csample{k} hold{k} 0 {{100f*cap_scale}}"]
    nets = NODES + [f"ph{k}" for k in range(4)] + [f"c{k}" for k in range(4)] + ["pring", "vctrl"]
    lines += [f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in nets]
    lines += [
        "",
        *wrap(".ic", [f"v({node})={value:.6g}" for node, value in sorted(initial.items())]),
        ".save all" if keep else ".save v(p0) v(p4) i(vctrl) i(vdd)",
        ".options method=trap klu reltol=2e-3",
        f".tran {TMAX:.3e} {stop:.6e} 0 {TMAX:.3e}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {datafile} v(p0) v(p4) i(vctrl) i(vdd)",
        *(["set filetype=binary", f"write {os.path.splitext(datafile)[0]}.raw"] if keep else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def period_table(time, difference):
    """Each whole ring period as its midpoint and length, from both directions of zero crossing."""
    rises = edges.crossings(time, difference, 0.0, rising=True)
    falls = edges.crossings(time, difference, 0.0, rising=False)
    cross = np.sort(np.concatenate([rises, falls]))
    if len(cross) < 4:
        raise BlockError("the ring does not oscillate")
    starts, ends = cross[:-2], cross[2:]
    return (starts + ends) / 2, ends - starts, starts, ends


def sweep_ring(context, band, ramp=SWEEP_RAMP):
    """Frequency and varactor capacitance against vctrl at one band, from one up and down sweep."""
    vdd = context["vdd"]
    start = context.get("ring_state")
    settle = SWEEP_SETTLE if start else FIRST_SETTLE
    high = vdd - SWEEP_LOW
    up_end = settle + ramp
    stop = up_end + ramp
    control = [(0.0, SWEEP_LOW), (settle, SWEEP_LOW), (up_end, high), (stop, SWEEP_LOW)]
    name = f"ring_band{band}"
    datafile = os.path.join(context["workdir"], f"{name}.dat")
    text = ring_deck(context["header"], context["netlist"], vdd, band, control, stop, datafile, start, keep=True)
    time, columns, cpu = run(context["workdir"], name, text, ["p0", "p4", "i(vctrl)", "i(vdd)"], stop)
    context["cpu"] += cpu
    raw = os.path.join(context["workdir"], f"{name}.raw")
    try:
        context["ring_state"] = (band, final_state(raw))
    except (ValueError, OSError) as error:
        raise BlockError(f"{name}: no end state ({error})")
    os.remove(raw)

    middle, length, starts, ends = period_table(time, columns["p0"] - columns["p4"])
    slope = (high - SWEEP_LOW) / ramp
    rising = (starts > settle) & (ends < up_end)
    falling = (starts > up_end) & (ends < stop)
    control_at = np.interp(middle, [c[0] for c in control], [c[1] for c in control])

    # charge into vctrl over whole periods, so the ring-rate current cancels
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (columns["i(vctrl)"][1:] + columns["i(vctrl)"][:-1]) / 2)])
    current = (np.interp(ends, time, charge) - np.interp(starts, time, charge)) / length
    # ngspice gives the source current flowing in at its positive node, so the load draws the negative
    load = -current

    up = np.polyfit(control_at[rising], 1 / length[rising], 3)
    down = np.polyfit(control_at[falling], 1 / length[falling], 3)
    grid = np.linspace(SWEEP_LOW + 0.05, high - 0.05, 9)
    split = np.max(np.abs(np.polyval(up, grid) / np.polyval(down, grid) - 1))
    if split > 5e-3:
        raise BlockError(f"band {band}: the up and down sweeps differ by {split * 100:.2f}%, the ramp is too fast")
    both = rising | falling
    frequency = np.polyfit(control_at[both], 1 / length[both], 3)

    # capacitance from the difference of the two ramps, which takes out any leakage
    cap_up = np.polyfit(control_at[rising], load[rising] / slope, 2)
    cap_down = np.polyfit(control_at[falling], -load[falling] / slope, 2)
    capacitance = (cap_up + cap_down) / 2
    supply = -np.mean(columns["i(vdd)"][time > settle])
    return {"band": band, "frequency": frequency, "capacitance": capacitance, "supply_a": supply,
            "low": SWEEP_LOW, "high": high}


def control_for(curve, target, vdd):
    """The control voltage in the window at which a band's fitted curve gives target, or None."""
    roots = np.roots(np.polysub(curve["frequency"], [target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and curve["low"] <= r.real <= curve["high"]]
    return min(roots, key=lambda v: abs(v - vdd / 2)) if roots else None


def band_step(curves, vdd):
    """Relative frequency change for one code up, at mid-window, from the swept bands."""
    codes = sorted(curves)
    if len(codes) < 2:
        return None
    low, high = codes[0], codes[-1]
    ratio = np.polyval(curves[high]["frequency"], vdd / 2) / np.polyval(curves[low]["frequency"], vdd / 2)
    return ratio ** (1 / (high - low)) - 1


def preset(context):
    """Band and control voltage for the target, from ring sweeps at the band and both neighbours."""
    vdd = context["vdd"]
    curves = {}
    band = 32
    for attempt in range(SEARCH_RUNS):
        if band not in curves:
            curves[band] = sweep_ring(context, band)
        middle = np.polyval(curves[band]["frequency"], vdd / 2)
        step = band_step(curves, vdd) or STEP_GUESS
        move = int(round(np.log(TARGET / middle) / np.log(1 + step)))
        say(f"band {band}: {middle / 1e9:.4f} GHz at vctrl {vdd / 2:.3f} V, band step {step * 100:.2f}%, move {move:+d}")
        if move == 0:
            break
        band = int(np.clip(band + move, 0, 63))
    else:
        raise BlockError(f"no band puts {TARGET / 1e9} GHz near mid-window within {SEARCH_RUNS} ring runs")

    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour <= 63 and neighbour not in curves:
            curves[neighbour] = sweep_ring(context, neighbour)
    step = band_step({code: curves[code] for code in (band - 1, band, band + 1) if code in curves}, vdd)

    # the band whose target voltage lies nearest mid-window
    candidates = {}
    for code in (band - 1, band, band + 1):
        if code in curves:
            voltage = control_for(curves[code], TARGET, vdd)
            if voltage is not None:
                candidates[code] = voltage
    if not candidates:
        raise BlockError(f"none of bands {band - 1} to {band + 1} reaches {TARGET / 1e9} GHz in the sweep")
    chosen = min(candidates, key=lambda code: abs(candidates[code] - vdd / 2))
    vctrl = candidates[chosen]
    if not MARGIN <= vctrl <= vdd - MARGIN:
        raise BlockError(f"band {chosen} needs vctrl {vctrl:.3f} V for {TARGET / 1e9} GHz, outside the window")

    # the target band is where the target sits at mid-window
    middle = np.polyval(curves[chosen]["frequency"], vdd / 2)
    offset = np.log(TARGET / middle) / np.log(1 + step)
    frequency = np.polyval(curves[chosen]["frequency"], vctrl)
    gain = np.polyval(np.polyder(curves[chosen]["frequency"]), vctrl)
    say(f"preset band {chosen}, vctrl {vctrl:.4f} V, ring {frequency / 1e9:.4f} GHz there, "
        f"gain {gain / 1e6:.0f} MHz/V, band step {step * 100:.2f}%, target {offset:+.2f} bands from the preset")
    if abs(offset) > 1:
        raise BlockError(f"the preset band {chosen} is {offset:+.2f} bands from the target")
    for code in sorted(curves):
        cap = np.polyval(curves[code]["capacitance"], vctrl)
        say(f"band {code}: {np.polyval(curves[code]['frequency'], vctrl) / 1e9:.4f} GHz at the preset vctrl, "
            f"varactor load {cap * 1e15:.1f} fF, ring supply {curves[code]['supply_a'] * 1e3:.2f} mA")
    return {"band": chosen, "vctrl": vctrl, "frequency": frequency, "gain": gain, "step": step,
            "curves": {code: curves[code] for code in (chosen - 1, chosen, chosen + 1) if code in curves}}
