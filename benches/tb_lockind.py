#!/usr/bin/env python3
"""Lock indicator driven by the PFD: assert and release levels in degrees of phase error, by bisection."""
import argparse
import os
import re
import resource
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
import corner  # noqa: E402

CELLS = ["refbuf", "pfd", "lockind"]
PERIOD = 4e-9
STOP = 100e-9
STEPS = 3
SEED = 20261
SIGMA = 0.020

# bracket of each search in degrees of phase error, div lagging
ASSERT_BRACKET = (10.0, 26.0)
RELEASE_BRACKET = (30.0, 50.0)

DECK = """tb_lockind: pfd into the lock indicator at {degrees:.3f} degrees, average preset to {start:.2f} vdd
.include header.spice
.include netlist.spice

vsupply vdd 0 {{vdd}}

* reference and div, rounded by a 5 ps rc because a sharp source corner stalls the models
vref ref_src 0 pulse(0 {{vdd}} 1n 20p 20p 1.98n 4n)
rref_shape ref_src ref_shaped 1k
cref_shape ref_shaped 0 5f
rref ref_shaped ref_in {{50*res_scale}}
xrefbuf ref_in ref_i vdd 0 refbuf
vdiv div_src 0 pulse(0 {{vdd}} {delay:.6e} 20p 20p 1.98n 4n)
rdiv_shape div_src div_shaped 1k
cdiv_shape div_shaped 0 5f
Nn_div_pre div_pre div_shaped 0 0 nmos_lvt l=20n nfin=1
Np_div_pre div_pre div_shaped vdd vdd pmos_lvt l=20n nfin=1
Nn_div_out div div_pre 0 0 nmos_lvt l=20n nfin=3
Np_div_out div div_pre vdd vdd pmos_lvt l=20n nfin=3

xpfd ref_i div up upb dn dnb vdd 0 pfd
xlockind up dn lock_ind vdd 0 lockind

* pump steering gates, bridge inputs and wires
Nsteer_up_p steer up vdd vdd pmos_lvt l=20n nfin=2
Nsteer_up_n steer up 0 0 nmos_lvt l=20n nfin=3
Nsteer_upb_p steer upb vdd vdd pmos_lvt l=20n nfin=3
Nsteer_upb_n steer upb 0 0 nmos_lvt l=20n nfin=2
Nsteer_dn_p steer dn vdd vdd pmos_lvt l=20n nfin=2
Nsteer_dn_n steer dn 0 0 nmos_lvt l=20n nfin=3
Nsteer_dnb_p steer dnb vdd vdd pmos_lvt l=20n nfin=3
Nsteer_dnb_n steer dnb 0 0 nmos_lvt l=20n nfin=2
vsteer steer 0 {{vdd/2}}
cbridge_ref ref_i 0 1f
cbridge_div div 0 1f
cbridge_lock lock_ind 0 1f
cwref_in ref_in 0 {{1f*wire_scale}}
cwref_i ref_i 0 {{1f*wire_scale}}
cwdiv div 0 {{1f*wire_scale}}
cwdiv_pre div_pre 0 {{0.15f*wire_scale}}
cwup up 0 {{1f*wire_scale}}
cwupb upb 0 {{1f*wire_scale}}
cwdn dn 0 {{1f*wire_scale}}
cwdnb dnb 0 {{1f*wire_scale}}
cwlock lock_ind 0 {{1f*wire_scale}}

* the average is preset, and the source nodes are held low in the op as in tb_pfd
.ic v(xlockind.avg)={{{start}*vdd}} v(ref_shaped)=0 v(div_shaped)=0
.options method=trap acct
.save v(lock_ind) v(xlockind.avg) v(up) v(dn) v(ref_i) v(div)
.tran 1p {stop:.6e} 0 2p

.meas tran lock_end find v(lock_ind) at={stop:.6e}
.meas tran average_end find v(xlockind.avg) at={stop:.6e}
.meas tran pin_offset trig v(ref_i) val={{vdd/2}} rise=3 targ v(div) val={{vdd/2}} rise=3
.meas tran pulse_area avg par('max(v(up),v(dn))') from={fill_from:.6e} to={fill_to:.6e}
.end
"""


def mismatch(text, generator):
    """Add delvtrand to every FinFET of a cell, 20 mV over the square root of its fins."""
    lines = []
    for line in text.splitlines():
        body, _, reason = line.partition("$")
        words = body.split()
        if words and words[0][0] in "Nn" and not words[0].lower().startswith("n.") and len(words) > 5:
            fins = int(re.search(r"nfin=(\d+)", body).group(1))
            shift = SIGMA / np.sqrt(fins) * generator.standard_normal()
            body = body.rstrip() + f" delvtrand={shift:.5f} "
            line = body + ("$" + reason if reason else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(rundir, name, seed):
    corner.prepare(rundir, name, CELLS)
    if seed is None:
        return
    generator = np.random.RandomState(seed)
    path = os.path.join(rundir, "netlist.spice")
    with open(path) as handle:
        text = handle.read()
    for cell in ("pfd", "lockind"):
        with open(os.path.join(ROOT, "circuits", f"{cell}.sp")) as handle:
            source = handle.read()
        if text.count(source) != 1:
            raise SystemExit(f"{cell}.sp not found once in {path}")
        text = text.replace(source, mismatch(source, generator))
    with open(path, "w") as handle:
        handle.write(text)


def iterations(rundir):
    with open(os.path.join(rundir, "tb_lockind.log")) as handle:
        text = handle.read()
    found = [re.search(rf"^{key}\s*=\s*(\d+)", text, re.MULTILINE) for key in
             ("Transient iterations", "Transient timepoints")]
    if not all(found):
        raise SystemExit(f"no iteration count in {rundir}/tb_lockind.log")
    return int(found[0].group(1)), int(found[1].group(1))


def simulate(rundir, vdd, degrees, start):
    delay = 1e-9 + degrees / 360 * PERIOD
    with open(os.path.join(rundir, "tb_lockind.sp"), "w") as handle:
        handle.write(DECK.format(degrees=degrees, start=start, delay=delay, stop=STOP,
                                 fill_from=STOP - 10 * PERIOD, fill_to=STOP))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    values = corner.run(rundir, os.path.join(rundir, "tb_lockind.sp"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    steps, points = iterations(rundir)
    locked = values["lock_end"] > vdd / 2
    pin_degrees = values["pin_offset"] / PERIOD * 360
    fill = values["pulse_area"] / vdd * 100
    print(f"  {degrees:7.3f} deg at the source, {pin_degrees:7.3f} at the pins, pulse area {fill:5.2f}% of the period, "
          f"average {values['average_end'] / vdd:.3f} vdd, {'locked' if locked else 'unlocked'}, "
          f"{cpu:.0f} s cpu, {steps / points:.2f} iterations a point", flush=True)
    return locked, pin_degrees, fill, cpu


def search(rundir, vdd, bracket, start):
    """Bisect the phase error above which the indicator ends unlocked, from one preset of the average."""
    low, high = bracket
    rows = []
    for _ in range(STEPS):
        middle = (low + high) / 2
        locked, pin_degrees, fill, cpu = simulate(rundir, vdd, middle, start)
        rows.append((middle, locked, pin_degrees, fill, cpu))
        if locked:
            low = middle
        else:
            high = middle
    cpu = sum(row[4] for row in rows)
    if len({row[1] for row in rows}) == 1:
        print(f"  FAIL: every step ended {'locked' if rows[0][1] else 'unlocked'}, so the level is not inside "
              f"{bracket[0]:g} to {bracket[1]:g} degrees")
        return None, None, None, cpu
    skew = np.mean([row[2] - row[0] for row in rows])
    ordered = sorted(rows, key=lambda row: row[2])
    level = (low + high) / 2 + skew
    area = np.interp(level, [row[2] for row in ordered], [row[3] for row in ordered])
    return level, (high - low) / 2, area, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--mismatch", action="store_true", help=f"add the fixed-seed mismatch run at tt (seed {SEED})")
    arguments = parser.parse_args()
    runs = [(name, None) for name in arguments.corners]
    if arguments.mismatch:
        runs.append(("tt", SEED))
    summary = []
    for name, seed in runs:
        vdd = float(corner.corners()[name]["vdd"])
        label = name if seed is None else f"{name}_seed{seed}"
        rundir = os.path.join(ROOT, "build", "runs", "tb_lockind", label)
        prepare(rundir, name, seed)
        if seed is not None:
            print(f"{label}: delvtrand on every FinFET of pfd and lockind, sigma {SIGMA * 1e3:.0f} mV/sqrt(nfin), "
                  f"seed {seed}")
        print(f"{label}: assert, from an average of 0.4 vdd")
        assert_level, assert_error, assert_area, assert_cpu = search(rundir, vdd, ASSERT_BRACKET, 0.4)
        print(f"{label}: release, from an average of 0.6 vdd")
        release_level, release_error, release_area, release_cpu = search(rundir, vdd, RELEASE_BRACKET, 0.6)
        summary.append((label, assert_level, assert_error, assert_area, release_level, release_error, release_area,
                        assert_cpu + release_cpu))
    print("tb_lockind (schematic): levels in degrees of phase error at the PFD pins, div lagging")
    print("  run              assert_deg      area_pct  release_deg     area_pct  cpu_s")
    failed = False
    for label, a, ae, aa, r, re_, ra, cpu in summary:
        if a is None or r is None:
            failed = True
        text = [f"{value:6.1f} +/- {error:3.1f} {area:8.2f}" if value is not None else "   not found         "
                for value, error, area in ((a, ae, aa), (r, re_, ra))]
        print(f"  {label:15} {text[0]}  {text[1]}  {cpu:6.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
