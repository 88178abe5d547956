import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cycles  # noqa: E402
from toplevel import RunFailed  # noqa: E402

TREF = 4e-9
TRING = 250e-12


def test_ring_count_of_a_ring_on_frequency():
    ring = 0.1e-9 + TRING * np.arange(200)
    assert cycles.ring_count(ring, 1e-9, 1e-9 + 10 * TREF) == pytest.approx(160.0, abs=1e-9)


def test_ring_count_of_a_slow_ring_misses_by_more_than_a_period():
    ring = 0.1e-9 + TRING * 1.0075 * np.arange(200)
    count = cycles.ring_count(ring, 1e-9, 1e-9 + 10 * TREF)
    assert abs(count - 160) == pytest.approx(1.19, abs=0.01)


def test_ring_count_takes_the_fraction_between_edges():
    ring = TRING * np.arange(10)
    assert cycles.ring_count(ring, 0.25 * TRING, 2.75 * TRING) == pytest.approx(2.5)


def test_ring_count_needs_edges_on_both_sides():
    ring = 1e-9 + TRING * np.arange(10)
    with pytest.raises(RunFailed):
        cycles.ring_count(ring, 0.5e-9, 2e-9)
    with pytest.raises(RunFailed):
        cycles.ring_count(ring, 1.5e-9, 5e-9)


def test_cycle_means_of_a_step():
    time = np.linspace(0.0, 4 * TREF, 4001)
    value = np.where(time < 2 * TREF, 0.30, 0.32)
    means = cycles.cycle_means(time, value, TREF * np.arange(5))
    assert means == pytest.approx([0.30, 0.30, 0.32, 0.32], abs=1e-4)


def test_cycle_means_of_a_ramp_take_the_middle():
    time = np.linspace(0.0, 2 * TREF, 2001)
    value = time / TREF
    means = cycles.cycle_means(time, value, np.array([0.0, TREF, 2 * TREF]))
    assert means == pytest.approx([0.5, 1.5])
