#!/usr/bin/env python3
"""Model bench at one corner: block simulations, loop parameters, the linear loop, jitter and lock time."""
import concurrent.futures
import os
import sys
import traceback

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
import blocksim  # noqa: E402
import modelsim  # noqa: E402
from model import linear, noise  # noqa: E402
from model.parameters import LoopParameters, hold_code  # noqa: E402

FREF = 250e6
RATIOS = range(14, 19)
BAND_LIMITS = (2e6, 16e6)
RING_NODES = 8


class BenchError(Exception):
    pass


def context_from_environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "workdir": os.environ["SIGNOFF_DIR"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "res_scale": float(os.environ["SIGNOFF_RES_SCALE"]),
            "cap_scale": float(os.environ["SIGNOFF_CAP_SCALE"]),
        }
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set; run the bench through signoff")


# block simulations

def ring_blocks(workdir, header, netlist, vdd):
    # the search runs from vmid, so the precharge comes first
    precharge = modelsim.precharge(workdir, header, netlist, vdd)
    tuning = modelsim.ring_tuning(workdir, header, netlist, vdd, precharge["vmid"], [ndiv * FREF for ndiv in RATIOS])
    pumps_noise = modelsim.pump_noise(workdir, header, netlist, vdd, tuning["vctrl"])
    isf = modelsim.ring_isf(workdir, header, netlist, vdd, tuning["band"], tuning["vctrl"], tuning["frequency"])
    devices = modelsim.ring_device_noise(workdir, header, netlist, vdd, isf["bias"])
    vr = float(np.mean(isf["bias"]["xring.vr"]))
    bias_noise = modelsim.ring_bias_noise(workdir, header, netlist, vdd, tuning["vctrl"], vr)
    gain = modelsim.ring_bias_gain(workdir, header, netlist, vdd, tuning["band"], tuning["vctrl"], bias_noise["pring"],
                                   bias_noise["vbvar"])
    return {"precharge": precharge, "tuning": tuning, "pump_noise": pumps_noise, "isf": isf, "ring_noise": devices,
            "ring_bias_noise": bias_noise, "ring_gain": gain}


def other_blocks(workdir, header, netlist, vdd):
    results = {"pumps": modelsim.pump_currents(workdir, header, netlist, vdd),
               "reference": modelsim.reference_noise(workdir, header, netlist, vdd)}
    results["lockind"] = modelsim.lock_indicator(workdir, header, netlist, vdd)
    results["divider"] = modelsim.divider(workdir, header, netlist, vdd)
    return results


def simulate(context):
    """Both groups of block runs side by side, one ngspice run each at a time."""
    arguments = (context["workdir"], context["header"], context["netlist"], context["vdd"])
    blocks, failures, groups = {}, [], {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        pending = {pool.submit(ring_blocks, *arguments): "ring", pool.submit(other_blocks, *arguments): "other"}
        for future in concurrent.futures.as_completed(pending):
            try:
                results = future.result()
                blocks.update(results)
                groups[pending[future]] = sum(seconds for _, seconds in block_cpu(results))
            except (modelsim.SimulationError, blocksim.BlockError, ValueError) as failure:
                failures.append(f"{pending[future]} block runs: {failure}")
            except Exception:
                failures.append(f"{pending[future]} block runs: {traceback.format_exc()}")
    return blocks, failures, groups


def block_cpu(blocks):
    rows = []
    for key, value in blocks.items():
        if isinstance(value, dict) and "cpu" in value:
            rows.append((key, value["cpu"]))
    return rows


# parameters

def fill_parameters(context, blocks):
    vdd = context["vdd"]
    tuning, pumps = blocks["tuning"], blocks["pumps"]
    filter_values = modelsim.filter_values(context["header"], context["netlist"])
    for key, scale in (("r", "res_scale"), ("c1", "cap_scale"), ("c2", "cap_scale")):
        nominal = filter_values[key] / modelsim.header_value(context["header"], scale)
        if not np.isclose(filter_values[key], nominal * context[scale]):
            raise BenchError(f"the header's {scale} differs from SIGNOFF_{scale.upper()}")
    lockind, divider, precharge = blocks["lockind"], blocks["divider"], blocks["precharge"]
    source = (f"model bench at {context['corner']} in {context['workdir']}: ring_half and ring sweeps of bands "
              f"{' '.join(str(code) for code in tuning['swept'])} (others fitted), pump_dc, precharge, "
              f"lockind_assert0-2 and lockind_release0-2, divider at N = 16 (transistors)")
    return LoopParameters(
        corner=context["corner"], vdd_v=vdd, fref_hz=FREF,
        tuning_vctrl_v=[float(v) for v in tuning["tuning_vctrl"]],
        tuning_frequency_hz=[[float(f) for f in row] for row in tuning["surface"]],
        half_step=float(tuning["half_step"]),
        strong_vctrl_v=[float(v) for v in pumps["vctrl"]],
        strong_up_a=[float(i) for i in pumps["strong_up"]],
        strong_down_a=[float(i) for i in pumps["strong_down"]],
        weak_vctrl_v=[float(v) for v in pumps["vctrl"]],
        weak_up_a=[[float(i) for i in pumps[f"weak_up{code}"]] for code in range(8)],
        weak_down_a=[[float(i) for i in pumps[f"weak_down{code}"]] for code in range(8)],
        r_ohm=filter_values["r"], c1_f=filter_values["c1"], c2_f=filter_values["c2"],
        band_codes=[int(code) for code in tuning["swept"]],
        band_vctrl_v=[float(v) for v in tuning["window"]],
        band_kvco_hz_per_v=[[float(k) for k in tuning["kvco"][code]] for code in tuning["swept"]],
        band_varactor_f=[[float(c) for c in tuning["varactors"][code]] for code in tuning["swept"]],
        vmid_v=precharge["vmid"], precharge_tau_s=precharge["tau"],
        pfd_reset_s=lockind["reset"], lockind_tau_s=lockind["tau"],
        lockind_assert_deg=lockind["assert_deg"], lockind_release_deg=lockind["release_deg"],
        div_delay_s=divider["div_delay"], div_q_offset_deg=divider["offset_deg"],
        restart_latency_s=divider["restart_latency"],
        source=source,
    )


def hold_cases(parameters):
    """Every N from 14 to 18 in the band that the search ends on there, at each end of the control window."""
    ends = (("0.2 V", modelsim.MARGIN), ("vdd - 0.2 V", parameters.vdd_v - modelsim.MARGIN))
    for ndiv in RATIOS:
        band = parameters.search_band(ndiv)
        for label, vctrl in ends:
            try:
                loop = linear.Loop.build(parameters, "hold", ndiv, band, vctrl)
            except linear.LoopError as failure:
                raise BenchError(f"no hold loop at N = {ndiv}: {failure}") from None
            yield {"ndiv": ndiv, "end": label, "band": band, "iw": loop.current, "kvco": loop.kvco,
                   "varactors": loop.varactors, "loop": loop}


def limit_margin(bandwidth):
    """Ratio to the nearer edge of the band limits; below 1 is outside."""
    return min(bandwidth / BAND_LIMITS[0], BAND_LIMITS[1] / bandwidth)


def hold_figures(parameters):
    print(f"{'N':>3} {'band':>4} {'window end':>12} {'icp':>4} {'Iw uA':>7} {'Kvco MHz/V':>10} {'var fF':>6} "
          f"{'unity MHz':>9} {'margin deg':>10} {'bw MHz':>7} {'peak dB':>7}")
    rows, unstable = [], []
    for case in hold_cases(parameters):
        start = (f"{case['ndiv']:3d} {case['band']:4d} {case['end']:>12} {hold_code(case['ndiv']):4d} "
                 f"{case['iw'] * 1e6:7.2f} {case['kvco'] / 1e6:10.0f} {case['varactors'] * 1e15:6.0f}")
        try:
            unity, margin = case["loop"].unity_gain()
            case.update(unity=unity, margin=margin, bandwidth=case["loop"].bandwidth(),
                        peaking=case["loop"].peaking_db())
        except linear.LoopError:
            unstable.append(case)
            print(f"{start} unstable")
            continue
        rows.append(case)
        print(f"{start} {unity / 1e6:9.2f} {margin:10.1f} {case['bandwidth'] / 1e6:7.2f} {case['peaking']:7.2f}")
    if unstable:
        cases = ", ".join(f"N = {case['ndiv']} (band {case['band']}) with Kvco {case['kvco'] / 1e6:.0f} MHz/V at "
                          f"{case['end']}"
                          for case in unstable)
        raise BenchError(f"the hold loop is unstable at {cases}, so it has no bandwidth, peaking or jitter")
    lowest = min(rows, key=lambda row: row["bandwidth"])
    highest = max(rows, key=lambda row: row["bandwidth"])
    worst = min((lowest, highest), key=lambda row: limit_margin(row["bandwidth"]))
    peak = max(rows, key=lambda row: row["peaking"])
    return rows, lowest, highest, worst, peak


# jitter

def noise_inputs(context, blocks, parameters, ndiv, grid):
    pump_noise = blocks["pump_noise"]
    code = hold_code(ndiv)
    frequency = pump_noise["frequency"]
    hold_state = (pump_noise[f"noise_up{code}"] + pump_noise[f"noise_down{code}"]) / 2
    off = pump_noise["noise_off"]
    # the weak pump's share is what switching it on adds to the disabled pumps
    weak = np.clip(hold_state - off, 1e-40, None)
    isf, devices = blocks["isf"], blocks["ring_noise"]
    ring, _, _ = noise.ring_phase_noise(isf["phase"], isf["sensitivity"], isf["bias_phase"], devices["frequency"],
                                        devices["psd"], RING_NODES, grid, white_hz=1e9)
    temperature = modelsim.header_value(context["header"], "temp")
    bias, gain = blocks["ring_bias_noise"], blocks["ring_gain"]
    return {
        "reference": noise.reference_psd(blocks["reference"]["edge_jitter"], parameters.fref_hz),
        "weak pump": noise.loglog(frequency, weak, grid),
        "strong pump": noise.loglog(frequency, off, grid),
        "resistor": noise.resistor_psd(parameters.r_ohm, temperature),
        "ring": ring,
        "header reference": noise.frequency_psd(noise.loglog(bias["frequency"], bias["pring_psd"], grid),
                                                gain["header_gain"]),
        "varactor bias": noise.frequency_psd(noise.loglog(bias["frequency"], bias["vbvar_psd"], grid),
                                             gain["varactor_gain"]),
    }


LABELS = {"reference": "reference", "weak pump": "weak pump", "strong pump": "strong pump", "resistor": "resistor",
          "ring": "ring", "header reference": "pring", "varactor bias": "vbvar", "total": "total"}


def jitter_figures(context, blocks, parameters):
    grid = noise.GRID
    rows = []
    for case in hold_cases(parameters):
        inputs = noise_inputs(context, blocks, parameters, case["ndiv"], grid)
        jitter = noise.jitter_by_source(case["loop"], inputs, case["ndiv"] * parameters.fref_hz, grid)
        rows.append(dict(case, jitter=jitter, inputs=inputs))
    columns = list(noise.SOURCES) + ["total"]
    print("jitter estimate in ps rms, 10 kHz to 100 MHz, by source (model on simulated device noise)")
    print(f"{'N':>3} {'window end':>12} " + " ".join(f"{LABELS[name]:>11}" for name in columns))
    for row in rows:
        print(f"{row['ndiv']:3d} {row['end']:>12} " + " ".join(f"{row['jitter'][name] * 1e12:11.4f}"
                                                              for name in columns))
    worst = max(rows, key=lambda row: row["jitter"]["total"])

    print(f"jitter by source at N = {worst['ndiv']} with Kvco at {worst['end']}, ps rms:")
    for name in noise.SOURCES:
        print(f"  {name:<17} {worst['jitter'][name] * 1e12:8.4f}")
    for name in noise.NOT_SIMULATED:
        print(f"  {name:<17} not simulated, so it has no figure and is not in the total")
    print(f"  {'total':<17} {worst['jitter']['total'] * 1e12:8.4f}")

    write_phase_noise(context, worst, grid)
    ring_figures(blocks, worst["inputs"])
    return rows, worst


def write_phase_noise(context, worst, grid):
    """The output phase noise of each source at the worst case, in dBc/Hz, for plot_noise.py."""
    spectra = noise.output_noise(worst["loop"], worst["inputs"], grid)
    total = sum(spectra.values())
    path = os.path.join(context["workdir"], "phase_noise.csv")
    with open(path, "w") as handle:
        handle.write(f"# output phase noise by source, model bench at {context['corner']} in {context['workdir']}, "
                     f"N = {worst['ndiv']} with Kvco at {worst['end']}; the divider is not simulated\n")
        handle.write(",".join(["frequency_hz"] + [name.replace(" ", "_") for name in noise.SOURCES] + ["total"]) + "\n")
        for k, frequency in enumerate(grid):
            values = [noise.dbc(max(spectra[name][k], 1e-300)) for name in noise.SOURCES]
            values.append(noise.dbc(total[k]))
            handle.write(",".join([f"{frequency:.6g}"] + [f"{value:.3f}" for value in values]) + "\n")
    print(f"phase noise by source written to {path}")


def ring_figures(blocks, inputs, offset=1e6):
    """Free-running phase noise of the ring at 1 MHz and its figure of merit on its own supply."""
    gain = blocks["ring_gain"]
    grid = noise.GRID
    at = np.argmin(np.abs(grid - offset))
    if not np.isclose(grid[at], offset, rtol=1e-6):
        raise BenchError(f"the noise grid holds no point at {offset:.3g} Hz")
    ring = inputs["ring"][at]
    bias = sum(noise.free_running(inputs[name], grid)[at] for name in noise.FREQUENCY_SOURCES)
    for label, value in (("its devices alone", ring), ("with pring and vbvar", ring + bias)):
        level = noise.dbc(value)
        merit = noise.figure_of_merit(level, gain["frequency"], gain["power_w"], offset)
        print(f"ring free running at {gain['frequency'] / 1e9:.4f} GHz, {label}: {level:.2f} dBc/Hz at "
              f"{offset / 1e6:.0f} MHz, figure of merit {merit:.2f} dB with {gain['power_w'] * 1e3:.2f} mW from "
              f"the ring's own supply")


# lock time

def lock_times(context, path):
    """Lock time of the stepping model at every N, and the reasons of any that did not lock."""
    try:
        from model import lock_time
    except ImportError as missing:
        return {}, [f"the stepping model's lock time is not available ({missing}), so no lock time is given"]
    times, missed = {}, []
    for ndiv in RATIOS:
        workdir = os.path.join(context["workdir"], f"lock_n{ndiv}")
        os.makedirs(workdir, exist_ok=True)
        try:
            times[ndiv] = float(lock_time.lock_time_us(path, ndiv, workdir))
        except RuntimeError as failure:
            print(f"stepping model: no lock at N = {ndiv} ({failure})")
            missed.append(f"stepping model at N = {ndiv}: {failure}")
            continue
        print(f"stepping model: lock in {times[ndiv]:.3f} us at N = {ndiv}")
    return times, missed


def main():
    context = context_from_environment()
    workdir = context["workdir"]
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(HERE, "spiceinit")) as source, open(os.path.join(workdir, ".spiceinit"), "w") as target:
        target.write(source.read())
    print(f"model: corner {context['corner']}, vdd {context['vdd']} V, runs in {workdir}")

    blocks, failures, groups = simulate(context)
    cpu = block_cpu(blocks)
    for key, seconds in cpu:
        print(f"model blocks: {key} runs {seconds:.0f} s cpu")
    for group, seconds in sorted(groups.items()):
        print(f"model blocks: {seconds:.0f} s cpu in the {group} group")
    print(f"model blocks: {sum(seconds for _, seconds in cpu):.0f} s cpu in all block runs")
    if failures:
        raise SystemExit("model: " + "; ".join(failures))

    parameters = fill_parameters(context, blocks)
    path = os.path.join(workdir, "parameters.json")
    parameters.to_json(path)
    print(f"model: loop parameters written to {path}")

    run = f"linear model on the block runs of {workdir}"
    failures = []
    try:
        _, lowest, highest, worst, peak = hold_figures(parameters)
    except BenchError as failure:
        failures.append(str(failure))
    else:
        for label, row in (("lowest", lowest), ("highest", highest)):
            print(f"hold bandwidth, {label}: {row['bandwidth'] / 1e6:.3f} MHz at N = {row['ndiv']} (band "
                  f"{row['band']}), Kvco at {row['end']}")
        nearer = "2 MHz" if worst is lowest else "16 MHz"
        print(f"hold_bw_mhz is the {('lowest' if worst is lowest else 'highest')} bandwidth, the one nearer to "
              f"its limit of {nearer} ({run})")
        print(f"hold_bw_mhz = {worst['bandwidth'] / 1e6:.4f}")
        print(f"hold_peaking_db is the largest peaking, at N = {peak['ndiv']} (band {peak['band']}) with Kvco at "
              f"{peak['end']} ({run})")
        print(f"hold_peaking_db = {peak['peaking']:.4f}")

        _, jitter = jitter_figures(context, blocks, parameters)
        print(f"jitter_ps is an estimate from device noise (.noise of the pumps, of the ring's devices at bias "
              f"points, of pring and of vbvar, the ring's impulse sensitivity from charge kicks and its gain from "
              f"pring and vbvar), the largest total at N = {jitter['ndiv']} with Kvco at {jitter['end']}; the "
              f"divider's noise is not simulated and is not in the total ({run})")
        print(f"jitter_ps = {jitter['jitter']['total'] * 1e12:.4f}")

    times, missed = lock_times(context, path)
    failures += missed
    if times and not missed:
        slowest = max(times, key=times.get)
        print(f"lock_time_us is the longest lock of the stepping model, at N = {slowest} (stepping model on {path})")
        print(f"lock_time_us = {times[slowest]:.4f}")
    if failures:
        raise SystemExit("model: " + "; ".join(failures))

if __name__ == "__main__":
    main()
