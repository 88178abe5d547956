import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cycles  # noqa: E402
import toplevel  # noqa: E402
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


class FakeRing:
    """A block run stand-in: frequency linear in vctrl, div a fixed delay after the release."""

    def __init__(self, offset=0.0, gain=500e6, delay=4.0375e-9):
        self.offset, self.gain, self.delay = offset, gain, delay
        self.calls = []
        self.state = None

    def settled(self, band, vctrl, first=False):
        self.calls.append((band, round(vctrl, 6), first))
        self.state = {"band": band}
        return cycles.TARGET * (1 + self.offset) + self.gain * (vctrl - 0.35)

    def run(self, band, vctrl, stop, settle, release=None, reference=None, initial=None, steady=True):
        time = np.linspace(0.0, stop, 200001)
        ref = np.interp(time, [t for t, _ in reference], [v for _, v in reference])
        div = np.where((time > release + self.delay) & (time < release + self.delay + 2e-9), 0.7, 0.0)
        return None, time, {"ref_i": ref, "div": div, "div_q": div}, "fake"


def sweep_at(band, vctrl, slope=500e6):
    return {"band": band, "vctrl": vctrl, "curves": {band: {"frequency": np.array([slope, cycles.TARGET - slope * vctrl])}}}


def test_preset_on_target_takes_a_first_run_at_code_32_and_a_long_one_at_the_band():
    ring = FakeRing()
    band, vctrl, found, gain = cycles.preset(ring, sweep_at(31, 0.35), 0.7)
    assert ring.calls == [(32, 0.35, True), (31, 0.35, True)]
    assert (band, vctrl) == (31, 0.35)
    assert gain == pytest.approx(500e6)


def test_preset_off_target_moves_vctrl_by_the_sweep_slope():
    ring = FakeRing(offset=1e-3)
    band, vctrl, found, _ = cycles.preset(ring, sweep_at(32, 0.35), 0.7)
    assert len(ring.calls) == 2
    assert abs(found / cycles.TARGET - 1) < cycles.FREQUENCY_TOLERANCE
    assert vctrl == pytest.approx(0.35 - 4e6 / 500e6)


def test_alignment_moves_the_reference_onto_div_and_keeps_the_release():
    ring = FakeRing()
    ring.state = {}
    state, first, release = cycles.align(ring, 31, 0.35, cycles.TARGET, 0.7)
    assert release == pytest.approx(cycles.REF_FIRST + cycles.RELEASE_DELAY)
    # the fake reference edge crosses mid-supply half an edge after its start
    error = release + ring.delay - (cycles.REF_FIRST + cycles.TREF + toplevel.EDGE / 2)
    assert first == pytest.approx(cycles.REF_FIRST + error, abs=2e-13)
