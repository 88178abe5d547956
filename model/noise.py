"""Integrated jitter of the hold loop from device noise. Every figure here is an estimate.

ngspice has no periodic noise analysis and its devices are silent in transient. The ring's phase noise is
built from its impulse sensitivity (phase shift per charge, from small charge kicks into one node in one
transient) and from .noise of the devices that drive that node, held at bias points across the cycle.
The pumps' current noise comes from .noise with the pump on, the filter resistor's from 4kTR, and the
reference receiver's from .noise at its switching point over its edge rate, which overstates it because
a real edge crosses the high-gain region in picoseconds. The header's reference (pring) and the varactor
gates' bias (vbvar) move the ring's frequency beside vctrl, so their .noise enters as frequency noise,
scaled by the ring's gain from each node. Not simulated: the divider and the XOR, the header's own channel
noise, and gate noise.
"""
import control
import numpy as np

from model import linear

BOLTZMANN = 1.380649e-23
LOW, HIGH = 10e3, 100e6
GRID = np.logspace(np.log10(LOW), np.log10(HIGH), 801)
SOURCES = ("reference", "weak pump", "strong pump", "resistor", "ring", "header reference", "varactor bias")
FREQUENCY_SOURCES = ("header reference", "varactor bias")
NOT_SIMULATED = ("divider",)


def loglog(frequency, values, grid):
    """Log-log interpolation of a positive spectrum onto grid, flat beyond its ends."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("a noise spectrum must be positive and finite")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


# ring

def periodic(phase, values, grid):
    """Linear interpolation of samples over one cycle (phase in cycles, 0 to 1) onto grid, wrapping."""
    order = np.argsort(np.mod(phase, 1.0))
    x = np.mod(phase, 1.0)[order]
    y = np.asarray(values, dtype=float)[order]
    x = np.concatenate([x - 1.0, x, x + 1.0])
    y = np.concatenate([y, y, y])
    return np.interp(np.mod(grid, 1.0), x, y)


def ring_phase_noise(isf_phase, isf_rad_per_c, bias_phase, bias_frequency, device_psd, nodes, grid=GRID,
                     white_hz=None):
    """One-sided phase noise (rad^2/Hz) of the free-running ring at offsets grid.

    isf_phase, isf_rad_per_c: kick phases (cycles) and phase shift per charge at one node.
    device_psd: {device: array (bias points x frequencies)} of drain current noise (A^2/Hz) into that node.
    nodes: how many nodes carry the same devices and sensitivity, shifted in time.
    """
    sensitivity = periodic(isf_phase, isf_rad_per_c, np.asarray(bias_phase))
    bias_frequency = np.asarray(bias_frequency, dtype=float)
    white_hz = white_hz or bias_frequency[-1]
    white_index = np.argmin(np.abs(bias_frequency - white_hz))

    # white part: every harmonic of the sensitivity folds the noise down
    white_total = 0.0
    flicker_total = np.zeros_like(grid)
    for psd in device_psd.values():
        psd = np.asarray(psd, dtype=float)
        white = psd[:, white_index]
        white_total += np.mean(sensitivity ** 2 * white)

        # flicker: only the mean of the sensitivity, weighted by the noise's modulation, upconverts
        excess = np.clip(psd - white[:, None], 0.0, None)
        amplitude = np.sqrt(np.array([np.interp(np.log(grid), np.log(bias_frequency), row) for row in excess]))
        flicker_total += np.mean(sensitivity[:, None] * amplitude, axis=0) ** 2

    omega = 2 * np.pi * grid
    white_part = nodes * white_total / omega ** 2
    flicker_part = nodes * flicker_total / omega ** 2
    return white_part + flicker_part, white_part, flicker_part


# sources at their own points of entry

def resistor_psd(r_ohm, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * r_ohm


def reference_psd(edge_jitter_s, fref):
    """White phase noise (rad^2/Hz at fref) of edges with independent timing errors of edge_jitter_s rms."""
    variance = (2 * np.pi * fref * edge_jitter_s) ** 2
    return 2 * variance / fref


def frequency_psd(voltage_psd, gain_hz_per_v):
    """Frequency noise (Hz^2/Hz) of the ring from voltage noise at a node that tunes it by gain_hz_per_v."""
    return gain_hz_per_v ** 2 * np.asarray(voltage_psd, dtype=float)


def free_running(frequency_noise, grid):
    """Phase noise (rad^2/Hz) of the free-running ring from its frequency noise."""
    return np.asarray(frequency_noise, dtype=float) / np.asarray(grid, dtype=float) ** 2


def dbc(phase_psd):
    """Single-sideband phase noise in dBc/Hz from one-sided phase noise in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


def figure_of_merit(phase_noise_dbc, f0, power_w, offset=1e6):
    return phase_noise_dbc - 20 * np.log10(f0 / offset) + 10 * np.log10(power_w / 1e-3)


def gain(loop, source, grid):
    """Squared magnitude of the transfer from a source's point of entry to the output phase."""
    if source in FREQUENCY_SOURCES:
        # frequency noise in Hz^2/Hz, so the transfer is taken at 1 Hz/V
        response, _, _ = control.frequency_response(loop.from_frequency_control(1.0), 2 * np.pi * grid)
        return np.abs(response) ** 2
    transfer = {"reference": "reference", "weak pump": "pump", "strong pump": "pump", "resistor": "resistor",
                "ring": "ring"}
    return np.abs(loop.magnitude(transfer[source], grid)) ** 2


def output_noise(loop, inputs, grid=GRID):
    """Output phase noise (rad^2/Hz) from each source through its transfer function.

    inputs holds the spectra on grid: 'reference' (rad^2/Hz), 'weak pump' and 'strong pump' (A^2/Hz),
    'resistor' (V^2/Hz), 'ring' (rad^2/Hz, free running), and 'header reference' and 'varactor bias'
    (Hz^2/Hz, the ring's frequency noise from each).
    """
    return {source: gain(loop, source, grid) * np.broadcast_to(inputs[source], grid.shape) for source in SOURCES}


def jitter_by_source(loop, inputs, fout, grid=GRID):
    """rms jitter (s) of each simulated source and their root-sum-square, 10 kHz to 100 MHz."""
    spectra = output_noise(loop, inputs, grid)
    jitter = {source: linear.integrated_jitter_s(grid, spectra[source], fout, LOW, HIGH) for source in SOURCES}
    jitter["total"] = np.sqrt(sum(value ** 2 for value in jitter.values()))
    return jitter
