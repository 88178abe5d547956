import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import duty

REFERENCE_PS = 4000
LOCK_LIMIT = 200
PHASES = 4
BITS = 5
TRIM_LIMIT = PHASES * 100 + 40
QUIET_CYCLES = 30

# div sits just after the reference edge and div_q a quarter period later, as in hold at lock
DIV_DELAY_PS = 100
DIV_Q_DELAY_PS = REFERENCE_PS // 4

# dcomp changes this long after dd_clk rises, well inside the cycle the synchroniser waits
COMPARATOR_PS = 500


class Unknown(AssertionError):
    pass


def value(handle):
    try:
        return int(handle.value)
    except ValueError:
        raise Unknown(f"{handle._name} is {handle.value}") from None


def codes(dut):
    return [value(getattr(dut, f"trim{phase}")) for phase in range(PHASES)]


def hold_inputs(dut):
    dut.lock_ind.value = 1
    dut.dcomp.value = 0
    dut.enable.value = 1
    dut.soft_reset.value = 0
    dut.search_request.value = 0
    dut.band_override.value = 1
    dut.band_value.value = 32
    dut.ndiv.value = 16
    dut.icp_override.value = 0
    dut.icp_value.value = 0
    dut.trim_override.value = 0
    dut.skip_trim.value = 0
    dut.trim_value.value = 0
    dut.settle_select.value = 0
    dut.window_select.value = 0
    dut.retry_limit.value = 3


class Synthetic:
    """Detectors that see a straight line of duty against code for each phase."""

    def __init__(self, lines):
        self.lines = lines
        self.log = []

    def dcomp(self, seed, codes):
        bits = 0
        for phase, code in enumerate(codes):
            start, step = self.lines[phase]
            above = start + step * code > 50.0
            self.log.append(dict(seed=seed, phase=phase, code=code, above=above, cpu=0.0))
            bits |= above << phase
        return bits


async def delayed_clock(signal, delay_ps):
    signal.value = 0
    await Timer(delay_ps, "ps")
    Clock(signal, REFERENCE_PS, "ps").start()


async def trim_one_seed(dut, decider, seed):
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    dut.dcomp.value = 0
    for _ in range(4):
        await RisingEdge(dut.ref_clk)
    dut.rst_n.value = 1

    for cycle in range(LOCK_LIMIT):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if value(dut.lock):
            break
    else:
        raise AssertionError(f"seed {seed}: no lock within {LOCK_LIMIT} reference cycles")

    trials, quiet, last = [], 0, 0
    for cycle in range(TRIM_LIMIT):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        clock = value(dut.dd_clk)
        if clock and not last:
            applied = codes(dut)
            trials.append(applied)
            bits = decider.dcomp(seed, applied)
            await Timer(COMPARATOR_PS, "ps")
            dut.dcomp.value = bits
            quiet = 0
        elif len(trials) == PHASES * BITS:
            quiet += 1
            if quiet == QUIET_CYCLES:
                break
        last = clock
    else:
        raise AssertionError(f"seed {seed}: {len(trials)} detector clocks in {TRIM_LIMIT} cycles, "
                             f"{PHASES * BITS} expected")

    return dict(seed=seed, codes=codes(dut), trim_failed=value(dut.trim_failed), trials=trials,
                decisions=[entry for entry in decider.log if entry["seed"] == seed])


@cocotb.test()
async def trim_search(dut):
    with open(os.environ["DUTY_BENCH_PLAN"]) as handle:
        plan = json.load(handle)
    decider = Synthetic(plan["synthetic"]) if "synthetic" in plan else duty.Decider(plan)

    hold_inputs(dut)
    dut.rst_n.value = 0
    Clock(dut.ref_clk, REFERENCE_PS, "ps").start()
    cocotb.start_soon(delayed_clock(dut.div, DIV_DELAY_PS))
    cocotb.start_soon(delayed_clock(dut.div_q, DIV_Q_DELAY_PS))

    for seed in plan["seeds"]:
        record = await trim_one_seed(dut, decider, seed)
        with open(os.environ["DUTY_BENCH_RECORDS"], "a") as handle:
            handle.write(json.dumps(record) + "\n")
        dut._log.info(f"seed {seed}: codes {record['codes']}, trim failed {record['trim_failed']}")
