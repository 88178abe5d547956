"""Phase-domain linear model of the loop in hold and in acquisition."""
import control
import numpy as np
from scipy.linalg import expm

FREF = 250e6

# response grid, wide enough for the filter pole and every corner's bandwidth
OMEGA = 2 * np.pi * np.logspace(3, 10, 14001)


class LoopError(ValueError):
    pass


def xor_gain(iw):
    return 2 * iw / np.pi


def pfd_gain(istrong):
    return istrong / (2 * np.pi)


class Loop:
    """Type-II third-order loop: detector gain kd (A/rad), filter R, C1 and C2, Kvco (Hz/V), ratio N.

    Phases are in radians. The reference and divider phases are at fref, the ring and output phases at
    N x fref.
    """

    def __init__(self, kd, kvco_hz_per_v, r, c1, c2, ndiv, update_hz=None, fref=FREF):
        self.kd = kd
        self.kvco = kvco_hz_per_v
        self.r, self.c1, self.c2 = r, c1, c2
        self.ndiv = ndiv
        self.fref = fref
        self.update_hz = update_hz

        s = control.tf("s")
        self.s = s
        self.impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        self.integrator = 2 * np.pi * kvco_hz_per_v / s
        self.open = kd * self.impedance * self.integrator / ndiv
        self.sensitivity = 1 / (1 + self.open)

    @classmethod
    def hold(cls, iw, kvco_hz_per_v, r, c1, c2, ndiv, fref=FREF):
        # the xor pump switches on both edges of ref and div_q, so it updates at 2 x fref
        return cls(xor_gain(iw), kvco_hz_per_v, r, c1, c2, ndiv, update_hz=2 * fref, fref=fref)

    @classmethod
    def acquisition(cls, istrong, kvco_hz_per_v, r, c1, c2, ndiv, fref=FREF):
        return cls(pfd_gain(istrong), kvco_hz_per_v, r, c1, c2, ndiv, update_hz=fref, fref=fref)

    @classmethod
    def build(cls, values, mode, ndiv, band, vctrl):
        """The hold or acquisition loop at ratio N, band and vctrl, from the block simulations' values.

        values is a model.parameters.LoopValues (or LoopParameters). The pump current is the mean of up and
        down at vctrl, at the logic's hold code for N in hold. The varactors' load sits on vctrl beside C2.
        """
        current = values.pump_current(mode, ndiv, vctrl)
        try:
            kvco, varactors = values.band_values(band, vctrl)
        except ValueError as failure:
            raise LoopError(str(failure)) from None
        maker = cls.hold if mode == "hold" else cls.acquisition
        loop = maker(current, kvco, values.r_ohm, values.c1_f, values.c2_f + varactors, ndiv, fref=values.fref_hz)
        loop.mode, loop.band, loop.vctrl = mode, band, vctrl
        loop.current, loop.varactors = current, varactors
        return loop

    # transfer functions to the output phase

    def closed(self):
        """Output over divided phase: open / (1 + open), 1 at dc."""
        return control.minreal(self.open * self.sensitivity, verbose=False)

    def from_reference(self):
        return control.minreal(self.ndiv * self.open * self.sensitivity, verbose=False)

    def from_divider(self):
        return control.minreal(-self.ndiv * self.open * self.sensitivity, verbose=False)

    def from_pump_current(self):
        return control.minreal(self.impedance * self.integrator * self.sensitivity, verbose=False)

    def from_resistor_voltage(self):
        # the resistor's noise reaches vctrl through the divider of C2 against R and C1
        divider = self.c1 / (self.c1 + self.c2 + self.s * self.r * self.c1 * self.c2)
        return control.minreal(divider * self.integrator * self.sensitivity, verbose=False)

    def from_ring(self):
        return control.minreal(self.sensitivity, verbose=False)

    def from_frequency_control(self, gain_hz_per_v):
        """A voltage that moves the ring by gain_hz_per_v beside vctrl (pring, the varactor bias)."""
        return control.minreal(2 * np.pi * gain_hz_per_v / self.s * self.sensitivity, verbose=False)

    def transfer(self, source):
        return {"reference": self.from_reference, "divider": self.from_divider,
                "pump": self.from_pump_current, "resistor": self.from_resistor_voltage,
                "ring": self.from_ring}[source]()

    # figures

    def check_stable(self):
        poles = control.poles(self.closed())
        if np.any(poles.real >= 0):
            raise LoopError(f"closed loop unstable, poles {poles}")

    def unity_gain(self):
        """Open-loop unity-gain frequency in Hz and phase margin in degrees."""
        self.check_stable()
        magnitude, phase, _ = control.frequency_response(self.open, OMEGA)
        below = np.flatnonzero(magnitude < 1.0)
        if below.size == 0 or below[0] == 0:
            raise LoopError("the open loop does not cross unity gain inside the grid")
        k = below[0]
        omega = _log_crossing(OMEGA[k - 1:k + 1], magnitude[k - 1:k + 1], 1.0)
        margin = 180 + np.degrees(np.interp(omega, OMEGA, np.unwrap(phase)))
        return omega / (2 * np.pi), margin

    def bandwidth(self):
        """Closed-loop -3 dB frequency in Hz, from the highest point of the response down."""
        self.check_stable()
        gain = self._closed_magnitude()
        top = np.argmax(gain)
        below = top + np.flatnonzero(gain[top:] < 1 / np.sqrt(2))
        if below.size == 0:
            raise LoopError("the closed loop does not fall 3 dB inside the grid")
        k = below[0]
        return _log_crossing(OMEGA[k - 1:k + 1], gain[k - 1:k + 1], 1 / np.sqrt(2)) / (2 * np.pi)

    def peaking_db(self):
        self.check_stable()
        return 20 * np.log10(self._closed_magnitude().max())

    def _closed_magnitude(self):
        magnitude, _, _ = control.frequency_response(self.closed(), OMEGA)
        return magnitude / magnitude[0]

    def magnitude(self, source, frequency):
        response, _, _ = control.frequency_response(self.transfer(source), 2 * np.pi * np.asarray(frequency))
        return response

    def step_response(self, times):
        """Output phase after a unit reference phase step at time 0, as a fraction of the step (N x step)."""
        # The detectors act at edges, so the loop is stepped rather than solved in continuous time. Each
        # update (every reference edge for the PFD, every edge of ref or div_q for the XOR) puts the
        # charge kd x error x update period onto vctrl at once, and the filter and ring then run freely
        # to the next update. This leads the continuous loop by about half an update period, at most 4%
        # of the step in hold and 15% in acquisition for Kvco of 250 to 1000 MHz/V at the plan's values.
        self.check_stable()
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or np.any(np.diff(times) < 0):
            raise ValueError("times must be one increasing list")
        period = 1 / self.update_hz
        substeps = 32
        kv = 2 * np.pi * self.kvco / self.ndiv
        # states: C1 voltage, vctrl, divided phase (rad)
        a = np.array([[-1 / (self.r * self.c1), 1 / (self.r * self.c1), 0.0],
                      [1 / (self.r * self.c2), -1 / (self.r * self.c2), 0.0],
                      [0.0, kv, 0.0]])
        advance = expm(a * period / substeps)

        updates = int(np.ceil(max(times[-1], 0.0) / period)) + 1
        grid = np.arange(updates * substeps + 1) * period / substeps
        phase = np.zeros(grid.size)
        state = np.zeros(3)
        for k in range(updates):
            state[1] += self.kd * (1.0 - state[2]) * period / self.c2
            for j in range(substeps):
                state = advance @ state
                phase[k * substeps + j + 1] = state[2]
        return np.where(times > 0, np.interp(times, grid, phase), 0.0)

    def continuous_step(self, times):
        """The same step in the continuous-time loop, without the detectors' sampling."""
        self.check_stable()
        times = np.asarray(times, dtype=float)
        _, values = control.step_response(self.closed(), np.concatenate([[0.0], times[times > 0]]))
        result = np.zeros_like(times)
        result[times > 0] = values[1:]
        return result


def _log_crossing(omega, values, level):
    return np.exp(np.interp(np.log(level), np.log(values[::-1]), np.log(omega[::-1])))


def integrated_jitter_s(frequency, phase_psd, fout, low=10e3, high=100e6):
    """rms jitter of the output from its one-sided phase noise (rad^2/Hz) between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if frequency[0] > low or frequency[-1] < high:
        raise ValueError(f"the noise runs from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"short of {low:.3g} to {high:.3g} Hz")
    if np.any(phase_psd < 0) or not np.all(np.isfinite(phase_psd)):
        raise ValueError("phase noise must be finite and not negative")
    inside = (frequency >= low) & (frequency <= high)
    power = np.trapezoid(phase_psd[inside], frequency[inside])
    return np.sqrt(power) / (2 * np.pi * fout)
