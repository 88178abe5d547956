import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import osc  # noqa: E402


def sine(frequency, stop, step=2e-12, amplitude=0.7, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


# frequency over a window

def test_frequency_of_a_sine():
    time, diff = sine(4.0e9, 3e-9)
    current = np.full_like(time, 2e-3)
    frequency, mean, drift = osc.frequency_over(time, diff, current, 0.1e-9, 2.9e-9)
    assert frequency == pytest.approx(4.0e9, rel=1e-5)
    assert mean == pytest.approx(2e-3, rel=1e-9)
    assert abs(drift) < 1e-5


def test_frequency_counts_whole_periods_from_either_edge():
    for phase in (0.0, 1.0, 2.5, 4.0):
        time, diff = sine(3.3e9, 3e-9, phase=phase)
        found = osc.frequency_over(time, diff, np.zeros_like(time), 0.05e-9, 2.9e-9)
        assert found[0] == pytest.approx(3.3e9, rel=1e-5)


def test_drift_has_the_sign_of_the_period_change():
    time = np.arange(0.0, 4e-9, 1e-12)
    frequency = 4e9 * (1 - 0.02 * time / 4e-9)
    diff = np.sin(2 * np.pi * np.cumsum(frequency) * 1e-12)
    _, _, drift = osc.frequency_over(time, diff, np.zeros_like(time), 0.1e-9, 3.9e-9)
    assert 0 < drift < 0.02


def test_half_cycles_count_toward_the_window():
    time, diff = sine(4.0e9, 3e-9)
    current = np.zeros_like(time)
    assert osc.frequency_over(time, diff, current, 0.1e-9, 0.5e-9, periods=1.5)[0] == pytest.approx(4.0e9, rel=1e-5)
    assert osc.frequency_over(time, diff, current, 0.1e-9, 0.5e-9, periods=2) is None
    with pytest.raises(ValueError):
        osc.frequency_over(time, diff, current, 0.1e-9, 2.9e-9, periods=1)


def test_drift_over_three_half_cycles():
    time = np.arange(0.0, 4e-9, 1e-12)
    frequency = 4e9 * (1 - 0.05 * time / 4e-9)
    diff = np.sin(2 * np.pi * np.cumsum(frequency) * 1e-12)
    _, _, drift = osc.frequency_over(time, diff, np.zeros_like(time), 0.1e-9, 3.9e-9, periods=1.5)
    assert 0 < drift < 0.01


def test_short_window_or_small_swing_gives_nothing():
    time, diff = sine(4.0e9, 3e-9)
    current = np.zeros_like(time)
    assert osc.frequency_over(time, diff, current, 0.1e-9, 0.4e-9) is None
    assert osc.frequency_over(time, 0.01 * diff, current, 0.1e-9, 2.9e-9, swing=0.7) is None
    assert osc.frequency_over(time, diff + 1.0, current, 0.1e-9, 2.9e-9) is None


# band overlap

def test_overlap_of_known_bands():
    f_low = [3.0, 3.3, 3.6]
    f_high = [3.5, 3.7, 4.0]
    overlap, pair = osc.worst_overlap(f_low, f_high)
    assert pair == 1
    assert overlap == pytest.approx(100 * 0.1 / 0.4)


def test_overlap_picks_the_worst_in_either_order():
    f_low = [3.0, 3.3, 3.6]
    first = osc.worst_overlap(f_low, [3.5, 3.8, 4.0])
    second = osc.worst_overlap(f_low, [3.6, 3.7, 4.0])
    assert first[1] == 0 and first[0] == pytest.approx(40.0)
    assert second[1] == 1 and second[0] == pytest.approx(25.0)


def test_gap_between_bands_is_negative():
    overlap, pair = osc.worst_overlap([3.0, 3.6], [3.5, 4.1])
    assert pair == 0
    assert overlap == pytest.approx(-20.0)


def test_overlap_rejects_garbled_bands():
    with pytest.raises(ValueError):
        osc.worst_overlap([3.0], [3.5])
    with pytest.raises(ValueError):
        osc.worst_overlap([3.0, 3.3], [3.5])
    with pytest.raises(ValueError):
        osc.worst_overlap([3.0, 3.3], [2.9, 3.6])


# gain at the window ends

def test_kvco_at_both_ends():
    low, high = 0.2, 0.5
    curve = {low: 4.00e9, low + osc.KVCO_STEP: 4.01e9, high - osc.KVCO_STEP: 4.20e9, high: 4.205e9}
    at_low, at_high, ratio = osc.kvco_ends(curve, low, high)
    assert at_low == pytest.approx(0.01e9 / osc.KVCO_STEP)
    assert at_high == pytest.approx(0.005e9 / osc.KVCO_STEP)
    assert ratio == pytest.approx(2.0)


def test_kvco_rejects_a_falling_end():
    low, high = 0.2, 0.5
    curve = {low: 4.00e9, low + osc.KVCO_STEP: 3.99e9, high - osc.KVCO_STEP: 4.20e9, high: 4.21e9}
    with pytest.raises(ValueError):
        osc.kvco_ends(curve, low, high)


# segment timing

def test_plan_waits_for_vctrl_and_band_bits():
    bench = osc.Bench.__new__(osc.Bench)
    segments = [(0, 0.2, 0, 4e9), (1, 0.2, 0, 4e9), (32, 0.2, 0, 4e9), (32, 0.22, 0, 4e9), (32, 0.22, 1, 4e9)]
    timed = bench.plan(segments)
    period = 0.25e-9
    settles = [begin - start for _, _, _, start, begin, _ in timed]
    assert settles[0] == pytest.approx(osc.FIRST_SETTLE)
    assert settles[1] == pytest.approx(osc.SETTLE * period + osc.BIT_SETTLE[0])
    assert settles[2] == pytest.approx(osc.SETTLE * period + osc.BIT_SETTLE[5])
    assert settles[3] == pytest.approx(osc.SETTLE * period + osc.VCTRL_SETTLE)
    assert settles[4] == pytest.approx(osc.SETTLE * period + osc.HALF_SETTLE)
    for (_, _, _, _, begin, end), following in zip(timed, timed[1:] + [None]):
        assert end - begin == pytest.approx((osc.PERIODS + 0.5) * period * (1 + osc.SLACK))
        if following:
            assert following[3] == pytest.approx(end)
