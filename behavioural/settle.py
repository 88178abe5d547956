#!/usr/bin/env python3
"""Behavioural settling run of the loop from a phase step, through pull-in, lock indicator, handover and hold.

Run with build/venv/bin/python, one run by its options or the whole set with --table. Every figure printed
comes from the behavioural model, not from transistors.
"""
import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import corner  # noqa: E402
import spicerun  # noqa: E402
from model import edges  # noqa: E402

RUNS = os.path.join(ROOT, "build", "runs", "model")
FREF = 250e6
TREF = 1 / FREF
N = 16
F0 = N * FREF
TRING = 1 / F0

DEFAULTS = dict(corner="tt", kvco=500.0, istrong=200.0, iw=20.0, r=10.0, c1=30.0, lock_rc=32.0,
                weak_delay=0.0, step=20.0, stop=700.0, tmax=1.0)

# the set behind the loop values page
TABLE = [
    ("settle_tt_k500", {}),
    ("settle_tt_k250", dict(kvco=250.0, stop=1000.0)),
    ("settle_tt_k1000", dict(kvco=1000.0, stop=600.0)),
    ("settle_ss_hot_k500", dict(corner="ss_hot")),
    ("settle_ff_cold_k500", dict(corner="ff_cold")),
    ("settle_tt_is160", dict(istrong=160.0)),
    ("settle_tt_is240", dict(istrong=240.0)),
    ("settle_tt_is400", dict(istrong=400.0)),
    ("settle_tt_rc20", dict(lock_rc=20.0)),
    ("settle_tt_rc10", dict(lock_rc=10.0)),
    ("settle_tt_stepm20", dict(step=-20.0)),
    ("settle_tt_step10", dict(step=10.0, stop=600.0)),
    ("settle_tt_step5", dict(step=5.0, stop=500.0)),
    ("settle_tt_step0", dict(step=0.0, stop=400.0)),
    ("settle_tt_c1_45", dict(c1=45.0, stop=600.0)),
    ("settle_tt_c1_60", dict(c1=60.0, stop=600.0)),
    ("settle_tt_k500_wd", dict(weak_delay=0.5)),
    ("settle_ss_hot_k500_wd", dict(corner="ss_hot", weak_delay=0.5)),
    ("settle_ff_cold_k500_wd", dict(corner="ff_cold", weak_delay=0.5)),
    ("settle_tt_step10_wd", dict(step=10.0, stop=600.0, weak_delay=0.5)),
    ("settle_tt_step5_wd", dict(step=5.0, stop=500.0, weak_delay=0.5)),
    ("settle_tt_step0_wd", dict(step=0.0, stop=400.0, weak_delay=0.5)),
]


def deck(case, name):
    setting = corner.corners()[case.corner]
    vdd = setting["vdd"]
    params = " ".join(f"{key}={value}" for key, value in setting["params"].items())
    vmid = vdd / 2

    # ring edges fall at 125 ps + k 250 ps and div rises on the fourth
    first_div = 0.125e-9 + 3 * TRING
    ref_delay = first_div - case.step / 360 * TREF - 10e-12

    return f"""behavioural settling run {name}
.param vdd={vdd} {params}
.temp {setting['temp']}
.include {ROOT}/behavioural/blocks.sp

Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} {ref_delay:.6e} 20p 20p {TREF / 2 - 20e-12:.6e} {TREF:.6e})

Xring vctrl theta p0 p2 p4 p6 vdd 0 bhv_ring f0={F0:.6e} kvco={case.kvco * 1e6:.6e} v0={vmid} cycles0=-0.5
Xdivider theta div div_q vdd 0 bhv_divider f0={F0:.6e} n={N} start=3
Xpfd ref div up dn vdd 0 bhv_pfd reset_delay=50p
Xxorpd ref div_q x xb vdd 0 bhv_xorpd
Xstrong up dn en_strong vctrl vdd 0 bhv_cp_strong is={case.istrong * 1e-6:.6e}
Xweak x xb en_weak vctrl vdd 0 bhv_cp_weak iw={case.iw * 1e-6:.6e}
Xfilter vctrl vdd 0 bhv_filter r={case.r * 1e3:.6e} c1={case.c1 * 1e-12:.6e} c2=0.8p vinit={vmid}
Xlockind up dn lock_ind vdd 0 bhv_lockind r_avg=100k c_avg={case.lock_rc * 1e-9 / 100e3:.6e}
Xhandover ref lock_ind en_strong en_weak vdd 0 bhv_handover weak_delay={max(case.weak_delay * 1e-9, 1e-12):.6e}

.options method=trap reltol=1e-5
.tran {case.tmax}p {case.stop}n 0 {case.tmax}p uic
.control
set filetype=binary
run
write {name}.raw v(ref) v(div) v(p0) v(vctrl) v(lock_ind) v(en_weak)
.endc
.end
"""


def simulate(case, name):
    os.makedirs(RUNS, exist_ok=True)
    with open(os.path.join(ROOT, "benches", "spiceinit")) as source, \
            open(os.path.join(RUNS, ".spiceinit"), "w") as target:
        target.write(source.read())
    with open(os.path.join(RUNS, f"{name}.cir"), "w") as handle:
        handle.write(deck(case, name))

    raw = os.path.join(RUNS, f"{name}.raw")
    if os.path.exists(raw):
        os.remove(raw)
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=RUNS, capture_output=True, text=True)
    with open(os.path.join(RUNS, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(raw):
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode} and no waveforms")

    wave = spicerun.read_raw(raw)
    if wave["time"][-1] < case.stop * 1e-9 * (1 - 1e-6):
        raise RuntimeError(f"{name}: run stopped at {wave['time'][-1] * 1e9:.3f} ns of {case.stop} ns")
    return wave


def first(values, label, name):
    if len(values) == 0:
        raise RuntimeError(f"{name}: {label} never happened")
    return values[0]


def cycle_means(time, value, ref):
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return np.diff(np.interp(ref, time, area)) / np.diff(ref)


def measure(case, name, wave):
    vdd = corner.corners()[case.corner]["vdd"]
    time = wave["time"]
    ref = edges.crossings(time, wave["ref"], vdd / 2)
    div = edges.crossings(time, wave["div"], vdd / 2)
    ring = edges.crossings(time, wave["p0"], vdd / 2)
    lock_rise = first(edges.crossings(time, wave["lock_ind"], vdd / 2), "lock_ind rising", name)
    lock_fall = edges.crossings(time, wave["lock_ind"], vdd / 2, rising=False)
    handover = first(edges.crossings(time, wave["en_weak"], vdd / 2), "handover", name)
    lock_fall = lock_fall[lock_fall > lock_rise]
    figures = dict(initial_lag=(div[0] - ref[0]) * 1e12, lock_rise=lock_rise, handover=handover,
                   lock_fall=lock_fall[0] if lock_fall.size else None)

    # lag of the ring behind each reference edge, against its value at the end of the run
    ref = ref[(ref > ring[0]) & (ref < ring[-1])]
    following = np.searchsorted(ring, ref, side="right")
    delay = np.unwrap(ring[following] - ref, period=TRING)
    lag = (delay - delay[-1]) * 1e12
    step_ps = case.step / 360 * TREF * 1e12
    figures["pulled_in"] = first(ref[np.abs(lag) <= max(0.1 * abs(step_ps), 1.0)], "pull-in", name)
    figures["lag_at_handover"] = np.interp(handover, ref, lag)

    # drift of every ten-cycle window, and the first run length after which it stays within 1 ps
    wander = np.array([edges.drift_ps(ref[:k + 1], ring) for k in range(10, ref.size)])
    ends = ref[10:]
    good = (wander <= 1.0) & (ends > handover)
    bad = np.flatnonzero(~good)
    if bad.size == 0:
        figures["settled"] = ends[0]
    else:
        figures["settled"] = ends[bad[-1] + 1] if bad[-1] + 1 < ends.size else None
    figures["touched"] = ends[good][0] if good.any() else None
    figures["drift"] = wander[-1]

    # vctrl around the handover, per reference cycle and raw
    means = cycle_means(time, wave["vctrl"], ref)
    before = np.flatnonzero(ref[1:] <= handover)[-1]
    figures["excursion"] = np.max(np.abs(means[before + 1:before + 26] - means[before])) * 1e3
    window = (time > handover - 2 * TREF) & (time < handover + 25 * TREF)
    figures["vctrl_handover"] = (wave["vctrl"][window].min(), wave["vctrl"][window].max())
    figures["vctrl_run"] = (wave["vctrl"].min(), wave["vctrl"].max())

    figures["spur"] = edges.spur_dbc(ring[ring > ref[-1] - 16 * TREF], FREF)
    return figures


def at(value):
    return "never" if value is None else f"{value * 1e9:.1f} ns"


def describe(case, name, figures):
    print(f"run {name}: behavioural model, corner {case.corner}, Kvco {case.kvco:g} MHz/V, "
          f"Is {case.istrong:g} uA, Iw {case.iw:g} uA, R {case.r:g} kohm, C1 {case.c1:g} pF, "
          f"lock RC {case.lock_rc:g} ns, weak delay {case.weak_delay:g} ns, step {case.step:g} deg, "
          f"stop {case.stop:g} ns")
    falls = f", falls again at {at(figures['lock_fall'])}" if figures["lock_fall"] is not None else ""
    print(f"  initial div lag behind ref        {figures['initial_lag']:8.1f} ps")
    print(f"  lag first within 10% of the step  {at(figures['pulled_in'])} (or within 1 ps)")
    print(f"  lock_ind rises                    {at(figures['lock_rise'])}{falls}")
    print(f"  handover                          {at(figures['handover'])}")
    print(f"  lag at handover                   {figures['lag_at_handover']:8.2f} ps")
    print(f"  drift first at most 1 ps          {at(figures['touched'])}")
    print(f"  drift stays at most 1 ps from     {at(figures['settled'])}")
    print(f"  drift over the last ten cycles    {figures['drift']:8.3f} ps")
    print(f"  vctrl cycle mean moves by         {figures['excursion']:8.2f} mV in 25 cycles after handover")
    print("  vctrl around handover             {:.4f} to {:.4f} V".format(*figures["vctrl_handover"]))
    print("  vctrl over the run                {:.4f} to {:.4f} V".format(*figures["vctrl_run"]))
    print(f"  fref spur, last 16 cycles         {figures['spur']:8.1f} dBc")
    sys.stdout.flush()


def run(case, name):
    figures = measure(case, name, simulate(case, name))
    describe(case, name, figures)
    return figures


def table():
    rows = []
    failures = 0
    for name, changes in TABLE:
        case = argparse.Namespace(**dict(DEFAULTS, **changes))
        try:
            rows.append((name, run(case, name)))
        except (RuntimeError, ValueError) as error:
            print(f"run {name} failed: {error}")
            failures += 1
        print()

    print(f"{'run':24} {'lock_ind':>8} {'handover':>8} {'settled':>8} {'drift ps':>8} {'vctrl mV':>8}")
    for name, figures in rows:
        settled = "never" if figures["settled"] is None else f"{figures['settled'] * 1e9:.1f}"
        print(f"{name:24} {figures['lock_rise'] * 1e9:8.1f} {figures['handover'] * 1e9:8.1f} {settled:>8} "
              f"{figures['drift']:8.3f} {figures['excursion']:8.2f}")
    unsettled = sum(figures["settled"] is None for _, figures in rows)
    return 1 if failures or unsettled else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", action="store_true", help="run the whole set in turn")
    parser.add_argument("--corner", default=DEFAULTS["corner"])
    parser.add_argument("--kvco", type=float, default=DEFAULTS["kvco"], help="MHz/V")
    parser.add_argument("--is", dest="istrong", type=float, default=DEFAULTS["istrong"], help="uA")
    parser.add_argument("--iw", type=float, default=DEFAULTS["iw"], help="uA")
    parser.add_argument("--r", type=float, default=DEFAULTS["r"], help="kohm")
    parser.add_argument("--c1", type=float, default=DEFAULTS["c1"], help="pF")
    parser.add_argument("--lock-rc", type=float, default=DEFAULTS["lock_rc"], help="ns")
    parser.add_argument("--weak-delay", type=float, default=DEFAULTS["weak_delay"],
                        help="ns from the reference edge to the weak pump's enable")
    parser.add_argument("--step", type=float, default=DEFAULTS["step"], help="degrees of the reference, div lagging")
    parser.add_argument("--stop", type=float, default=DEFAULTS["stop"], help="ns")
    parser.add_argument("--tmax", type=float, default=DEFAULTS["tmax"], help="ps")
    parser.add_argument("--name")
    args = parser.parse_args()
    if args.table:
        return table()
    if args.corner not in corner.corners():
        sys.exit(f"unknown corner {args.corner}")

    name = args.name or f"settle_{args.corner}_k{args.kvco:g}"
    try:
        figures = run(args, name)
    except (RuntimeError, ValueError) as error:
        sys.exit(str(error))
    return 0 if figures["settled"] is not None else 1


if __name__ == "__main__":
    sys.exit(main())
