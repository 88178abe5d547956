import json
import os
from pathlib import Path

import cocotb

from harness import Harness, UnknownOutput
from model.parameters import LoopParameters

CTRL, STATUS, NDIV, BAND, ICP, LOCKCFG = 0x00, 0x01, 0x02, 0x03, 0x04, 0x09
STATUS_BIT = dict(lock=0, hold=1, search_failed=2, acquire_failed=3, trim_failed=4, lock_lost=5,
                  ref_lost=6, ndiv_refused=7)

LOCK_LIMIT = 750
WINDOW_CYCLES = 16

# only a hung case meets this, every case limits itself by reference cycles
TIMEOUT_US = 400

PLAN = []
if "LOGIC_BENCH_PLAN" in os.environ:
    with open(os.environ["LOGIC_BENCH_PLAN"]) as stream:
        PLAN = json.load(stream)


class Miss(AssertionError):
    pass


def check(condition, reason):
    if not condition:
        raise Miss(reason)


def record(entry, passed, reason, figures):
    line = dict(name=entry["name"], passed=passed, reason=reason, figures=figures)
    with open(os.environ["LOGIC_BENCH_RECORDS"], "a") as stream:
        stream.write(json.dumps(line) + "\n")


def status_bits(value):
    return {name: bool(value >> bit & 1) for name, bit in STATUS_BIT.items()}


def locked(outputs):
    return outputs.get("lock") == 1


def unlocked(outputs):
    return outputs.get("lock") == 0


# common steps
async def begin(dut, entry, figures):
    parameters = LoopParameters.from_json(entry["parameters"])
    harness = Harness(dut, parameters, seed=entry.get("seed", 1), jitter_s=entry.get("jitter_s", 0.0))
    harness.loop.frequency_scale = entry.get("scale", 1.0)
    await harness.start()

    # the bus domain leaves reset two bus clocks after rst_n, and a write before that is lost
    if entry.get("n", 16) != 16 or entry.get("write_ndiv", False):
        await harness.cycles(8)
        await harness.write_register(NDIV, entry["n"])
        value = await harness.read_register(NDIV)
        check(value == entry["n"], f"NDIV reads {value} after a write of {entry['n']}")
    return harness


async def lock_once(harness, figures, limit=LOCK_LIMIT, label="lock"):
    first = harness.cycle
    waited = await harness.wait_for(locked, limit)
    figures[f"{label}_band"] = harness.outputs["band"]
    figures[f"{label}_vctrl_v"] = round(harness.loop.vctrl, 4)
    check(waited is not None, f"no lock flag within {limit} reference cycles (band {harness.outputs['band']}, "
                              f"vctrl {harness.loop.vctrl:.3f} V)")
    figures[f"{label}_cycles"] = harness.cycle - first
    return harness.cycle - first


def in_window(harness):
    p = harness.parameters
    return 0.2 - 1e-3 <= harness.loop.vctrl <= p.vdd_v - 0.2 + 1e-3


async def stays(harness, predicate, cycles, reason):
    for _ in range(cycles):
        check(predicate(harness.outputs), f"{reason} at cycle {harness.cycle}")
        await harness.cycles(1)


async def search_span(harness, limit):
    """Cycles from the end of precharge to the end of the band search, or None within limit."""
    began = None
    held = 0
    for _ in range(limit):
        outputs = harness.outputs
        if outputs.get("pre") == 1 and outputs.get("restart") == 1:
            held += 1
        else:
            # restart is high for at most 7 cycles between gates, and falls 4 cycles into the search
            if outputs.get("pre") == 1 and held > 7:
                began = harness.cycle - 4
            held = 0
        if outputs.get("pre") == 0 and began is not None:
            return harness.cycle - began
        await harness.cycles(1)
    return None


# cases
async def search(harness, entry, figures):
    start = harness.cycle
    span = await search_span(harness, LOCK_LIMIT)
    check(span is not None, f"no end of the band search within {LOCK_LIMIT} reference cycles")
    figures["search_cycles"] = span
    await lock_once(harness, figures, limit=LOCK_LIMIT - (harness.cycle - start))
    figures["lock_cycles"] = harness.cycle - start
    figures["lock_time_us"] = round((harness.cycle - harness.release_cycle) / harness.parameters.fref_hz * 1e6, 3)
    band = await harness.read_register(BAND)
    check(band == harness.outputs["band"], f"BAND reads {band}, the band output is {harness.outputs['band']}")
    check(band == entry["expected_band"], f"band {band} found, the nearer band is {entry['expected_band']}")
    check(in_window(harness), f"vctrl {harness.loop.vctrl:.3f} V at lock is outside the control window")


async def lock_time(harness, entry, figures):
    await lock_once(harness, figures, limit=entry["limit"])
    figures["lock_time_us"] = (harness.cycle - harness.release_cycle) / harness.parameters.fref_hz * 1e6


async def ndiv_change(harness, entry, figures):
    await lock_once(harness, figures, label="first")
    await harness.write_register(NDIV, entry["n_to"])
    written = harness.cycle
    dropped = await harness.wait_for(unlocked, 40)
    check(dropped is not None, "the lock flag stayed high after the NDIV write")
    waited = await harness.wait_for(lambda o: locked(o) and o["n"] == entry["n_to"], LOCK_LIMIT)
    figures["relock_cycles"] = harness.cycle - written
    check(waited is not None, f"no relock at N = {entry['n_to']} within {LOCK_LIMIT} reference cycles")
    check(in_window(harness), f"vctrl {harness.loop.vctrl:.3f} V at relock is outside the control window")


async def reference_gate(harness, entry, figures):
    opened = await harness.wait_for(gate_open, 400)
    check(opened is not None, "no search gate opened")
    await harness.cycles(entry.get("offset", 5))
    harness.remove_reference(harness.cycle + 1, entry["outage_cycles"])
    await harness.cycles(entry["outage_cycles"] + 1)
    await stays_unlocked_check(harness)
    await recovers(harness, entry, figures)


def gate_open(outputs):
    return outputs["pre"] == 1 and outputs["restart"] == 0


def precharging(outputs):
    return outputs["pre"] == 1 and outputs["restart"] == 1 and outputs["en_strong"] == 0 and outputs["en_weak"] == 0


async def recovers(harness, entry, figures):
    """From the first cycle with the reference back: precharge, a fresh search to the nearer band, lock."""
    back = harness.cycle
    started = await harness.wait_for(precharging, entry["precharge_limit"])
    check(started is not None, f"no precharge within {entry['precharge_limit']} cycles of the reference's return")
    figures["precharge_cycles"] = harness.cycle - back

    # restart is also high between search gates, for at most 7 cycles
    await stays(harness, precharging, 40, "precharge ended early after the outage")

    searched = await harness.wait_for(lambda o: o["pre"] == 0, entry["search_limit"] - (harness.cycle - back))
    figures["search_band"] = harness.outputs["band"]
    check(searched is not None, f"search not ended within {entry['search_limit']} cycles of the reference's return")
    figures["search_cycles"] = harness.cycle - back
    check(harness.outputs["band"] == entry["expected_band"],
          f"search after the outage ended at band {harness.outputs['band']}, the nearer band is {entry['expected_band']}")

    await lock_once(harness, figures, limit=entry["recovery_limit"] - (harness.cycle - back), label="recovery")
    figures["recovery_cycles"] = harness.cycle - back
    check(harness.outputs["band"] == entry["expected_band"],
          f"relocked at band {harness.outputs['band']}, the nearer band is {entry['expected_band']}")
    status = status_bits(await harness.read_register(STATUS))
    check(status["ref_lost"], "ref_lost is not set in STATUS after the outage")
    check(in_window(harness), f"vctrl {harness.loop.vctrl:.3f} V at relock is outside the control window")


async def stays_unlocked_check(harness):
    seen = [cycle for cycle, lock, *_ in harness.history if lock]
    check(not seen, f"lock flag high at cycle {seen[0] if seen else 0}")


async def reference_hold(harness, entry, figures):
    await lock_once(harness, figures, label="first")
    await harness.cycles(20)
    first = harness.cycle + 1
    harness.remove_reference(first, entry["outage_cycles"])
    await harness.cycles(1)
    shortest, longest = entry["watchdog_cycles"]
    cleared = await harness.wait_for(unlocked, longest)
    check(cleared is not None, f"lock flag still high {longest} cycles into the outage")
    figures["watchdog_cycles"] = harness.cycle - first
    check(harness.cycle - first >= shortest, f"lock flag cleared {harness.cycle - first} cycles into the outage, "
                                             f"before the watchdog's {shortest}")
    await stays(harness, unlocked, first + entry["outage_cycles"] - harness.cycle, "lock flag high in the outage")
    await recovers(harness, entry, figures)


async def band_shift(harness, entry, figures):
    await lock_once(harness, figures, label="first")
    check(harness.outputs["band"] == entry["first_band"],
          f"first lock at band {harness.outputs['band']}, the nearer band is {entry['first_band']}")
    await harness.cycles(20)
    harness.loop.frequency_scale *= entry["shift_factor"]
    shifted = harness.cycle
    dropped = await harness.wait_for(unlocked, entry["loss_limit"])
    check(dropped is not None, f"no loss of lock within {entry['loss_limit']} cycles of the shift "
                               f"(vctrl {harness.loop.vctrl:.3f} V)")
    figures["loss_cycles"] = harness.cycle - shifted
    await lock_once(harness, figures, label="relock")
    status = status_bits(await harness.read_register(STATUS))
    check(status["lock_lost"], "loss of lock is not set in STATUS")
    new = harness.outputs["band"]
    check(new == entry["expected_band"], f"relocked at band {new}, the nearer band is {entry['expected_band']}")
    check(in_window(harness), f"vctrl {harness.loop.vctrl:.3f} V at relock is outside the control window")


async def hold_windows(harness, entry, figures):
    await lock_once(harness, figures, label="first")
    await harness.read_register(STATUS)
    cycles = entry["windows"] * WINDOW_CYCLES
    await stays(harness, locked, cycles, "false loss of lock")
    status = status_bits(await harness.read_register(STATUS))
    check(not status["lock_lost"], "loss of lock set in STATUS")
    figures["windows"] = entry["windows"]


STATES = {
    "precharge": lambda o: o["pre"] == 1,
    "search": lambda o: o["pre"] == 1 and o["restart"] == 0,
    "acquire": lambda o: o["en_strong"] == 1,
    "settle": lambda o: o["hold"] == 1 and o["lock"] == 0,
    "locked": lambda o: o["lock"] == 1,
    "trim": lambda o: o["dd_clk"] == 1,
}


async def reset_in_state(harness, entry, figures):
    reached = await harness.wait_for(STATES[entry["state"]], 2000)
    check(reached is not None, f"state {entry['state']} not reached")
    await harness.cycles(entry.get("offset", 2))
    await harness.reset()
    await lock_once(harness, figures, label="after_reset")
    check(in_window(harness), f"vctrl {harness.loop.vctrl:.3f} V at lock is outside the control window")


async def outside_bands(harness, entry, figures):
    limit = entry["limit"]
    flagged = None
    for _ in range(limit // 50):
        await stays(harness, unlocked, 50, "lock flag high with the target outside every band")
        status = status_bits(await harness.read_register(STATUS))
        if status["acquire_failed"]:
            flagged = harness.cycle
            break
    check(flagged is not None, f"no failure in STATUS within {limit} cycles")
    figures["flagged_cycles"] = flagged - harness.release_cycle
    await stays(harness, unlocked, 200, "lock flag high after the failure")
    status = status_bits(await harness.read_register(STATUS))
    check(status["acquire_failed"], "the failure flag did not stay set")


KINDS = dict(search=search, lock_time=lock_time, ndiv_change=ndiv_change, reference_gate=reference_gate, reference_hold=reference_hold,
             band_shift=band_shift, hold_windows=hold_windows, reset_in_state=reset_in_state,
             outside_bands=outside_bands)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(entry=PLAN)
async def case(dut, entry):
    figures = {}
    harness = None
    try:
        harness = await begin(dut, entry, figures)
        await KINDS[entry["kind"]](harness, entry, figures)
    except (Miss, UnknownOutput) as miss:
        record(entry, False, str(miss), figures)
        harness.write_history(Path(os.environ["LOGIC_BENCH_RECORDS"]).parent / f"{entry['name']}.csv")
        raise
    finally:
        if harness is not None:
            harness.running = False
    record(entry, True, "", figures)
