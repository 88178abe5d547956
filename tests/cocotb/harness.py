import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer
from cocotb.utils import get_sim_time

from model.stepping import Controls, Loop

PS = 1e-12

# a bus clock just under 100 MHz keeps its phase to the reference moving
BUS_PERIOD_PS = 10006

# buffer duty against trim code at 4 GHz, tt (codes 0, 16 and 31)
TRIM_CODES = [0, 16, 31]
TRIM_DUTY_PCT = [43.50, 50.01, 56.20]

OUTPUTS = ("band", "search_half", "n", "restart", "pre", "en_strong", "en_weak", "icp",
           "lock", "hold", "dd_clk", "trim0", "trim1", "trim2", "trim3")


class UnknownOutput(AssertionError):
    pass


class Harness:
    """The stepping model closed around pll_ctrl, one reference period a step."""

    def __init__(self, dut, parameters, seed=1, jitter_s=0.0, vctrl=0.0, duty_sigma_pct=1.0):
        self.dut = dut
        self.parameters = parameters
        self.rng = np.random.default_rng(seed)
        self.loop = Loop(parameters, ring_phase=float(self.rng.uniform()), vctrl=vctrl,
                         jitter_s=jitter_s, seed=seed + 1)
        self.period_ps = round(1e12 / parameters.fref_hz)
        self.duty_offset_pct = self.rng.normal(0.0, duty_sigma_pct, 4)
        self.reference_gaps = []
        self.cycle = 0
        self.outputs = {}
        self.history = []
        self.dd_clk_last = 0
        self.running = False
        self.error = None
        self.origin_ps = 0

    # bus
    async def write_register(self, address, value):
        dut = self.dut
        await FallingEdge(dut.bus_clk)
        dut.bus_addr.value = address
        dut.bus_wdata.value = value
        dut.bus_we.value = 1
        await FallingEdge(dut.bus_clk)
        dut.bus_we.value = 0

    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(dut.bus_clk)
        dut.bus_addr.value = address
        dut.bus_re.value = 1
        await FallingEdge(dut.bus_clk)
        dut.bus_re.value = 0
        return resolved(dut.bus_rdata, f"after a read of 0x{address:02x}")

    # start and reset
    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.div.value = 0
        dut.div_q.value = 0
        dut.lock_ind.value = int(self.loop.lock_ind)
        dut.dcomp.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        dut.bus_we.value = 0
        dut.bus_re.value = 0
        await Timer(self.period_ps // 3, "ps")
        self.origin_ps = (round(get_sim_time("ps")) // self.period_ps + 1) * self.period_ps
        cocotb.start_soon(Clock(dut.bus_clk, BUS_PERIOD_PS, "ps").start())
        self.running = True
        cocotb.start_soon(self.run())
        await self.cycles(reset_cycles)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.release_cycle = self.cycle

    async def reset(self, cycles=4):
        dut = self.dut
        await Timer(self.period_ps // 5, "ps")
        dut.rst_n.value = 0
        await self.cycles(cycles)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.release_cycle = self.cycle

    def remove_reference(self, first_cycle, cycles):
        self.reference_gaps.append((first_cycle, first_cycle + cycles))

    def reference_present(self, cycle):
        return not any(first <= cycle < last for first, last in self.reference_gaps)

    # waiting in reference cycles
    async def cycles(self, count):
        target = self.cycle + count
        while self.cycle < target:
            await Timer(self.period_ps, "ps")
            self.raise_error()

    def raise_error(self):
        if self.error is not None:
            raise self.error

    async def wait_for(self, predicate, limit):
        """Wait until predicate(outputs) holds, at most limit reference cycles; return the cycles waited."""
        first = self.cycle
        while not predicate(self.outputs):
            if self.cycle - first >= limit:
                return None
            await Timer(self.period_ps, "ps")
            self.raise_error()
        return self.cycle - first

    def write_history(self, path):
        rows = ["cycle,lock,hold,band,restart,en_strong,en_weak,vctrl_v,fill_average,lock_ind"]
        rows += [",".join(str(value) for value in row) for row in self.history]
        path.write_text("\n".join(rows) + "\n")

    # sampling the logic
    def sample(self):
        outputs = {}
        for name in OUTPUTS:
            outputs[name] = resolved(getattr(self.dut, name), f"at reference cycle {self.cycle}")
        return outputs

    def controls(self, outputs):
        return Controls(band=outputs["band"], search_half=bool(outputs["search_half"]), n=outputs["n"],
                        restart=bool(outputs["restart"]), pre=bool(outputs["pre"]),
                        en_strong=bool(outputs["en_strong"]), en_weak=bool(outputs["en_weak"]),
                        icp=outputs["icp"])

    def duty_pct(self, phase, code):
        return float(np.interp(code, TRIM_CODES, TRIM_DUTY_PCT)) + self.duty_offset_pct[phase]

    def comparators(self, outputs):
        bits = 0
        for phase in range(4):
            if self.duty_pct(phase, outputs[f"trim{phase}"]) > 50.0:
                bits |= 1 << phase
        return bits

    # the loop
    async def run(self):
        try:
            await self.steps()
        except UnknownOutput as error:
            self.error = error
            self.running = False

    async def steps(self):
        dut = self.dut
        half = self.period_ps // 2
        while self.running:
            start_ps = self.cycle * self.period_ps
            present = self.reference_present(self.cycle)
            if start_ps > self.now_ps():
                await Timer(start_ps - self.now_ps(), "ps")
            if present:
                dut.ref_clk.value = 1
            await ReadOnly()

            outputs = self.sample()
            self.outputs = outputs
            edges = self.loop.step(self.controls(outputs), reference=present)
            self.history.append((self.cycle, outputs["lock"], outputs["hold"], outputs["band"], outputs["restart"],
                                 outputs["en_strong"], outputs["en_weak"], round(self.loop.vctrl, 5),
                                 round(self.loop.lock_average, 4), int(self.loop.lock_ind)))

            # pin events inside this period
            events = [(round(time / PS), name, int(level)) for time, name, level in edges]
            if present:
                events.append((start_ps + half, "ref_clk", 0))
            events.append((start_ps + 3 * self.period_ps // 4, "lock_ind", int(self.loop.lock_ind)))
            if outputs["dd_clk"] and not self.dd_clk_last:
                events.append((start_ps + self.period_ps // 4, "dcomp", self.comparators(outputs)))
            self.dd_clk_last = outputs["dd_clk"]
            events.sort(key=lambda item: item[0])

            for time_ps, name, value in events:
                time_ps = max(time_ps, self.now_ps() + 1)
                await Timer(time_ps - self.now_ps(), "ps")
                getattr(dut, name).value = value

            self.cycle += 1
            end_ps = self.cycle * self.period_ps
            if end_ps > self.now_ps():
                await Timer(end_ps - self.now_ps(), "ps")

    def now_ps(self):
        return round(get_sim_time("ps")) - self.origin_ps


def resolved(handle, where):
    value = handle.value
    try:
        return int(value)
    except ValueError:
        raise UnknownOutput(f"{handle._name} is {value} {where}") from None
