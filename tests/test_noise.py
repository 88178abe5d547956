import sys
from pathlib import Path

import control
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linear, noise  # noqa: E402

GRID = np.logspace(4, 8, 41)


def flat(level, points=8, frequencies=(1e3, 1e6, 1e9)):
    return np.full((points, len(frequencies)), level), np.array(frequencies)


def test_white_noise_through_a_constant_sensitivity():
    psd, frequency = flat(1e-22)
    total, white, flicker = noise.ring_phase_noise([0.0, 0.5], [2e12, 2e12], np.arange(8) / 8, frequency,
                                                   {"device": psd}, nodes=8, grid=GRID)
    expected = 8 * (2e12) ** 2 * 1e-22 / (2 * np.pi * GRID) ** 2
    assert white == pytest.approx(expected, rel=1e-9)
    assert np.all(flicker == 0)
    assert total == pytest.approx(expected, rel=1e-9)


def test_white_noise_sees_the_rms_of_the_sensitivity():
    psd, frequency = flat(1e-22, points=4)
    phase = np.arange(4) / 4
    # +1, -1, +1, -1: rms 1, mean 0
    _, white, flicker = noise.ring_phase_noise(phase, [1e12, -1e12, 1e12, -1e12], phase, frequency,
                                               {"device": psd}, nodes=1, grid=GRID)
    assert white == pytest.approx(1e24 * 1e-22 / (2 * np.pi * GRID) ** 2, rel=1e-9)


def test_flicker_upconverts_through_the_mean_only():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e9])
    row = 1e-22 * (1 + 1e6 / frequency)
    phase = np.arange(4) / 4
    psd = np.tile(row, (4, 1))
    _, _, flicker = noise.ring_phase_noise(phase, [1e12, -1e12, 1e12, -1e12], phase, frequency, {"d": psd},
                                           nodes=1, grid=GRID)
    assert np.max(flicker) == pytest.approx(0.0, abs=1e-30)
    _, _, flicker = noise.ring_phase_noise(phase, [1e12, 3e12, 1e12, 3e12], phase, frequency, {"d": psd},
                                           nodes=1, grid=GRID)
    k = np.argmin(np.abs(GRID - 1e5))
    assert flicker[k] == pytest.approx((2e12) ** 2 * 1e-22 * 10 / (2 * np.pi * 1e5) ** 2, rel=0.02)


def test_resistor_and_reference_levels():
    assert noise.resistor_psd(10e3, 25) == pytest.approx(1.646e-16, rel=1e-3)
    # 1 ps rms an edge at 250 MHz
    assert noise.reference_psd(1e-12, 250e6) == pytest.approx(2 * (2 * np.pi * 250e6 * 1e-12) ** 2 / 250e6)


def test_jitter_of_the_ring_alone_far_above_the_loop():
    loop = linear.Loop.hold(20e-6, 500e6, 10e3, 30e-12, 0.8e-12, 16)
    zero = np.full(noise.GRID.size, 1e-40)
    inputs = {"reference": 0.0, "weak pump": zero, "strong pump": zero, "resistor": 0.0,
              "ring": np.full(noise.GRID.size, 1e-14), "header reference": zero, "varactor bias": zero}
    jitter = noise.jitter_by_source(loop, inputs, 4e9)
    # the loop takes out the lowest 5% of the band and its peaking adds a little above it
    flat_jitter = np.sqrt(1e-14 * 100e6) / (2 * np.pi * 4e9)
    assert 0.9 * flat_jitter < jitter["ring"] < 1.05 * flat_jitter
    assert jitter["total"] == pytest.approx(jitter["ring"], rel=1e-6)


def test_a_negative_spectrum_fails():
    with pytest.raises(ValueError):
        noise.loglog([1e3, 1e6], [1e-22, -1e-22], GRID)


# frequency-control sources

def test_frequency_control_is_the_pump_transfer_without_the_filter():
    loop = linear.Loop.hold(20e-6, 500e6, 10e3, 30e-12, 0.8e-12, 16)
    control_voltage = np.abs(loop.magnitude("pump", GRID)) / np.abs(_impedance(loop, GRID))
    response = _response(loop.from_frequency_control(500e6), GRID)
    assert np.abs(response) == pytest.approx(control_voltage, rel=1e-6)


def test_frequency_noise_is_ring_phase_noise_divided_by_the_offset_squared():
    loop = linear.Loop.hold(20e-6, 500e6, 10e3, 30e-12, 0.8e-12, 16)
    gain_hz_per_v = 24e9
    through_control = np.abs(_response(loop.from_frequency_control(gain_hz_per_v), GRID)) ** 2
    through_ring = np.abs(loop.magnitude("ring", GRID)) ** 2 * gain_hz_per_v ** 2 / GRID ** 2
    assert through_control == pytest.approx(through_ring, rel=1e-6)


def test_frequency_source_far_above_a_slow_loop():
    # a loop near 1 kHz leaves 10 kHz to 100 MHz free running
    loop = linear.Loop.hold(1e-11, 500e6, 10e3, 30e-12, 0.8e-12, 16)
    zero = np.full(noise.GRID.size, 1e-40)
    level = noise.frequency_psd(1e-17, 24e9)
    inputs = {"reference": 0.0, "weak pump": zero, "strong pump": zero, "resistor": 0.0, "ring": zero,
              "header reference": np.full(noise.GRID.size, level), "varactor bias": zero}
    jitter = noise.jitter_by_source(loop, inputs, 4e9)
    expected = np.sqrt(level * (1 / noise.LOW - 1 / noise.HIGH)) / (2 * np.pi * 4e9)
    assert jitter["header reference"] == pytest.approx(expected, rel=0.03)
    assert jitter["total"] == pytest.approx(jitter["header reference"], rel=1e-6)
    assert "divider" not in jitter


def test_free_running_phase_noise_and_figure_of_merit():
    assert noise.frequency_psd(4e-18, 500e6) == pytest.approx(1.0)
    assert noise.free_running(1e4, 1e6) == pytest.approx(1e-8)
    assert noise.dbc(2e-10) == pytest.approx(-100.0)
    # -100 dBc/Hz at 1 MHz from 4 GHz on 10 mW
    assert noise.figure_of_merit(-100.0, 4e9, 10e-3) == pytest.approx(-100 - 20 * np.log10(4000) + 10)


def _response(transfer, frequency):
    response, _, _ = control.frequency_response(transfer, 2 * np.pi * frequency)
    return response


def _impedance(loop, frequency):
    return _response(loop.impedance, frequency)
