import bisect
import dataclasses
import math

import numpy as np

# divider edges in ring periods from div's rising edge: div stays low for eight periods
# at every N, and div_q is div delayed by four
DIV_LOW_PERIODS = 8
DIV_Q_DELAY_PERIODS = 4

# largest change of vctrl inside one interval of constant pump current
VCTRL_STEP_V = 0.01


@dataclasses.dataclass
class Controls:
    band: int = 0
    search_half: bool = False
    n: int = 16
    restart: bool = True
    pre: bool = False
    en_strong: bool = False
    en_weak: bool = False
    icp: int = 4


def _line(x, xs, ys):
    """Slope and intercept of the piecewise-linear curve through (xs, ys) at x, extrapolated from the ends."""
    k = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
    return slope, ys[k] - slope * xs[k]


def _interp(x, xs, ys):
    slope, intercept = _line(x, xs, ys)
    return slope * x + intercept


class Filter:
    """Series R and C1 with C2 from vctrl to ground, solved exactly for a constant current."""

    def __init__(self, r, c1, c2):
        self.r, self.c1, self.c2 = r, c1, c2
        self.total = c1 + c2
        self.tau = r * c1 * c2 / self.total

    def advance(self, vctrl, vc1, current, dt):
        """vctrl, C1's node and the integral of vctrl over dt."""
        charge = self.c1 * vc1 + self.c2 * vctrl
        across = vctrl - vc1
        final = current * self.r * self.c1 / self.total
        decay = math.exp(-dt / self.tau)

        across_end = final + (across - final) * decay
        charge_end = charge + current * dt
        vctrl_end = (charge_end + self.c1 * across_end) / self.total
        vc1_end = (charge_end - self.c2 * across_end) / self.total

        charge_area = charge * dt + current * dt * dt / 2
        across_area = final * dt + (across - final) * self.tau * (1 - decay)
        return vctrl_end, vc1_end, (charge_area + self.c1 * across_area) / self.total


class Loop:
    """The loop advanced one reference period at a time around the logic's outputs.

    Times are absolute seconds with reference rising edges at whole periods. The ring's phase is
    counted in ring cycles.
    """

    def __init__(self, parameters, ring_phase=0.0, vctrl=0.0, jitter_s=0.0, seed=1):
        p = parameters
        self.p = p
        self.period = 1.0 / p.fref_hz
        if p.restart_latency_s <= -self.period / 4:
            raise ValueError(f"a restart latency of {p.restart_latency_s * 1e12:.0f} ps lies before the ring edges "
                             f"that the divider counts from")
        self.filter = Filter(p.r_ohm, p.c1_f, p.c2_f)
        self.tuning_v = list(p.tuning_vctrl_v)
        self.tuning_f = [list(map(float, row)) for row in p.tuning_frequency_hz]
        self.strong = (list(p.strong_vctrl_v), list(p.strong_up_a), list(p.strong_down_a))
        self.weak = (list(p.weak_vctrl_v), [list(row) for row in p.weak_up_a], [list(row) for row in p.weak_down_a])
        self.div_q_shift = p.div_q_offset_deg / 360.0 * self.period
        self.lock_floor = p.pfd_reset_s * p.fref_hz
        self.assert_fill = p.lockind_assert_deg / 360.0 + self.lock_floor
        self.release_fill = p.lockind_release_deg / 360.0 + self.lock_floor
        self.rng = np.random.default_rng(seed)
        self.jitter_s = jitter_s
        self.frequency_scale = 1.0

        self.cycle = 0
        self.theta = ring_phase
        self.vctrl = vctrl
        self.vc1 = vctrl
        self.up = False
        self.dn = False
        self.reset_end = None
        self.ref_level = False
        self.pin = {"div": False, "div_q": False}
        self.queue = []
        self.counting = False
        self.held = True
        self.next_cycle = None
        self.thresholds = []
        self.lock_average = 0.0
        self.lock_ind = True
        self.fill = 0.0

    # ring and pumps
    def ring_line(self, controls, vctrl):
        band = min(max(int(controls.band), 0), len(self.tuning_f) - 1)
        slope, intercept = _line(vctrl, self.tuning_v, self.tuning_f[band])
        scale = self.frequency_scale
        if controls.search_half:
            scale *= 1.0 + self.p.half_step
        return slope * scale, intercept * scale

    def frequency(self, controls, vctrl=None):
        slope, intercept = self.ring_line(controls, self.vctrl if vctrl is None else vctrl)
        return slope * (self.vctrl if vctrl is None else vctrl) + intercept

    def pump_current(self, controls):
        if controls.pre:
            return 0.0
        current = 0.0
        if controls.en_strong:
            voltages, up, down = self.strong
            if self.up:
                current += _interp(self.vctrl, voltages, up)
            if self.dn:
                current -= _interp(self.vctrl, voltages, down)
        if controls.en_weak:
            voltages, up, down = self.weak
            code = min(max(int(controls.icp), 0), 7)
            if self.ref_level != self.pin["div_q"]:
                current += _interp(self.vctrl, voltages, up[code])
            else:
                current -= _interp(self.vctrl, voltages, down[code])
        return current

    # analog state over one interval of fixed switches
    def advance(self, controls, current, dt):
        slope, intercept = self.ring_line(controls, self.vctrl)
        if controls.pre:
            decay = math.exp(-dt / self.p.precharge_tau_s)
            vmid = self.p.vmid_v
            area = vmid * dt + (self.vctrl - vmid) * self.p.precharge_tau_s * (1 - decay)
            vctrl = vmid + (self.vctrl - vmid) * decay
            vc1 = vmid + (self.vc1 - vmid) * decay
        else:
            vctrl, vc1, area = self.filter.advance(self.vctrl, self.vc1, current, dt)
        return vctrl, vc1, self.theta + intercept * dt + slope * area

    def crossing(self, controls, current, dt_limit, target):
        """Time within dt_limit at which the ring phase reaches target, found by Newton steps on a bracket."""
        low, high = 0.0, dt_limit
        dt = (target - self.theta) / max(self.frequency(controls), 1.0)
        dt = min(max(dt, low), high)
        for _ in range(50):
            vctrl, _, theta = self.advance(controls, current, dt)
            error = theta - target
            if abs(error) < 1e-9:
                break
            if error > 0:
                high = dt
            else:
                low = dt
            step = error / max(self.frequency(controls, vctrl), 1.0)
            dt = dt - step
            if not low < dt < high:
                dt = (low + high) / 2
        return dt

    # divider
    def divider_cycle(self, start, n):
        self.thresholds = [
            (start, "div", True),
            (start + DIV_Q_DELAY_PERIODS, "div_q", True),
            (start + n - DIV_LOW_PERIODS, "div", False),
            (start + n - DIV_Q_DELAY_PERIODS, "div_q", False),
        ]
        self.thresholds.sort(key=lambda item: item[0])
        self.next_cycle = start + n

    def schedule(self, time, signal, level):
        time += self.p.div_delay_s
        if signal == "div_q":
            time += self.div_q_shift
        if self.jitter_s > 0:
            time += self.jitter_s * self.rng.standard_normal()
        bisect.insort(self.queue, (time, signal, level))

    def hold_divider(self, time):
        """Stop counting at time and bring div and div_q low, after any edge already on its way to the pin."""
        self.counting = False
        self.thresholds = []
        for signal in ("div", "div_q"):
            level = self.pin[signal]
            last = time + self.p.div_delay_s
            for edge in self.queue:
                if edge[1] == signal:
                    level = edge[2]
                    last = max(last, edge[0])
            if level:
                bisect.insort(self.queue, (last, signal, False))

    # detectors
    def pfd_edge(self, time, signal):
        if signal == "ref":
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn and self.reset_end is None:
            self.reset_end = time + self.p.pfd_reset_s

    def step(self, controls, reference=True):
        """Advance one reference period and return the div and div_q pin edges inside it."""
        start = self.cycle * self.period
        end = start + self.period
        edges = []
        on_time = 0.0

        # Restart is sampled on the reference edge and the divider acts restart_latency_s later. A negative
        # latency (a first div edge earlier than N periods and the delay) cannot act before the edge, so the
        # release then counts from the ring's phase that much earlier.
        events = []
        if reference:
            events.append((start, "ref", True))
            events.append((start + self.period / 2, "ref", False))
        if controls.restart != self.held:
            self.held = controls.restart
            latency = self.p.restart_latency_s
            events.append((start + max(latency, 0.0), "hold" if self.held else "release", max(-latency, 0.0)))
        events.sort(key=lambda item: item[0])

        now = start
        while True:
            candidates = [end]
            if events:
                candidates.append(events[0][0])
            if self.queue:
                candidates.append(self.queue[0][0])
            if self.reset_end is not None:
                candidates.append(self.reset_end)
            until = max(min(candidates), now)

            # constant pump current between switch events, shortened so vctrl moves little
            current = self.pump_current(controls)
            dt = until - now
            if current != 0.0:
                dt = min(dt, VCTRL_STEP_V * self.p.c2_f / abs(current))
            if self.counting and self.thresholds:
                target, signal, level = self.thresholds[0]
                _, _, theta = self.advance(controls, current, dt)
                if theta >= target:
                    dt = self.crossing(controls, current, dt, target)
                    self.schedule(now + dt, signal, level)
                    self.thresholds.pop(0)
                    if not self.thresholds:
                        self.divider_cycle(self.next_cycle, controls.n)

            if self.up or self.dn:
                on_time += dt
            self.vctrl, self.vc1, self.theta = self.advance(controls, current, dt)
            now += dt
            if now < until:
                continue

            # switch events at this time
            if self.reset_end is not None and self.reset_end <= now:
                self.up = self.dn = False
                self.reset_end = None
                continue
            if events and events[0][0] <= now:
                _, kind, level = events.pop(0)
                if kind == "ref":
                    self.ref_level = level
                    if level:
                        self.pfd_edge(now, "ref")
                elif kind == "hold":
                    self.hold_divider(now)
                else:
                    self.counting = True
                    released = self.theta - level * self.frequency(controls)
                    self.divider_cycle(math.floor(released) + controls.n, controls.n)
                continue
            if self.queue and self.queue[0][0] <= now:
                time, signal, level = self.queue.pop(0)
                self.pin[signal] = level
                edges.append((time, signal, level))
                if signal == "div" and level:
                    self.pfd_edge(now, "div")
                continue
            if now >= end:
                break

        # lock indicator
        self.fill = on_time / self.period
        decay = math.exp(-self.period / self.p.lockind_tau_s)
        self.lock_average = self.fill + (self.lock_average - self.fill) * decay
        if self.lock_average < self.assert_fill:
            self.lock_ind = True
        elif self.lock_average > self.release_fill:
            self.lock_ind = False

        self.cycle += 1
        return edges
