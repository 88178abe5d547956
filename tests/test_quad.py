import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import quad  # noqa: E402

PS = 1e-12
PERIOD = 250e-12


def clock(delay, cycles=6, step=0.5e-12, duty=0.3, edge=8e-12):
    """Trapezoid clock between 0 and 0.7 V whose falling edges cross 0.35 V at delay + k periods."""
    time = np.arange(0.0, cycles * PERIOD, step)
    phase = np.mod(time - delay + duty * PERIOD + edge / 2, PERIOD)
    rise = np.clip((phase + edge / 2) / edge, 0.0, 1.0)
    fall = np.clip((phase - duty * PERIOD) / edge, 0.0, 1.0)
    return time, 0.7 * (rise - fall)


def phase_edges(offsets, cycles=6):
    """Falling edges of four phases, phase k a quarter period after phase k - 1 plus offsets[k]."""
    return [30 * PS + k * PERIOD / 4 + offsets[k] + PERIOD * np.arange(cycles) for k in range(4)]


# falling edges and spacings

def test_falling_edges_of_a_clock_are_where_it_falls():
    time, value = clock(40 * PS)
    found = quad.falling_edges(time, value, 0.35)
    assert found == pytest.approx(40 * PS + PERIOD * np.arange(found.size), abs=0.01 * PS)
    assert found.size >= 5


def test_spacing_errors_of_known_offsets():
    rows = quad.cycle_errors(phase_edges([0.0, 1 * PS, 0.0, -2 * PS]))
    assert rows.shape[1] == 4
    assert rows[0] / PS == pytest.approx([1.0, -1.0, -2.0, 2.0], abs=1e-6)


def test_spacing_errors_from_waveforms_use_the_falling_edge():
    # the rising edges sit 3 ps off quadrature the other way, so a swapped edge gives a different answer
    delays = [40 * PS, 40 * PS + PERIOD / 4 + 3 * PS, 40 * PS + PERIOD / 2, 40 * PS + 3 * PERIOD / 4]
    falls = []
    for k, delay in enumerate(delays):
        time, value = clock(delay, duty=0.3 if k != 1 else 0.3 + 6 * PS / PERIOD)
        falls.append(quad.falling_edges(time, value, 0.35))
    errors = quad.seed_errors(quad.cycle_errors(falls), 3)
    assert errors / PS == pytest.approx([3.0, -3.0, 0.0, 0.0], abs=0.02)


def test_spacing_is_taken_against_the_measured_period():
    stretched = 1.02
    sets = [edge * stretched for edge in phase_edges([0.0, 0.0, 0.0, 0.0])]
    rows = quad.cycle_errors(sets)
    assert np.max(np.abs(rows)) < 1e-6 * PS


def test_cycles_outside_the_window_are_left_out():
    sets = phase_edges([0.0, 0.0, 0.0, 0.0], cycles=8)
    rows = quad.cycle_errors(sets, begin=2 * PERIOD, end=6 * PERIOD)
    assert rows.shape[0] == 3


def test_seed_errors_refuse_cycles_that_disagree():
    sets = phase_edges([0.0, 0.0, 0.0, 0.0])
    sets[1][-2] += 2.5 * PS
    with pytest.raises(quad.QuadError):
        quad.seed_errors(quad.cycle_errors(sets), 5)


def test_seed_errors_average_every_cycle():
    rows = np.array([[0.3, -0.3, 1.0, -1.0], [-0.3, 0.3, 1.0, -1.0]] * 3) * PS
    assert quad.seed_errors(rows, 4) / PS == pytest.approx([0.0, 0.0, 1.0, -1.0])
    odd = np.vstack([[[0.9, -0.9, 0.0, 0.0]], rows / PS]) * PS
    assert quad.seed_errors(odd, 4) / PS == pytest.approx([0.0, 0.0, 1.0, -1.0])


def test_seed_errors_need_enough_cycles():
    rows = quad.cycle_errors(phase_edges([0.0, 0.0, 0.0, 0.0], cycles=3))
    with pytest.raises(quad.QuadError):
        quad.seed_errors(rows, 4)


@pytest.mark.parametrize("sets", [
    [[1.0, 2.0]] * 3,
    [[], [1.0], [2.0], [3.0]],
    [[0.0, 1.0], [0.2, 1.2], [0.5, np.nan], [0.7, 1.7]],
    [[0.0, 1.0], [1.2, 0.2], [0.5, 1.5], [0.7, 1.7]],
    [[0.0], [0.2], [0.5], [0.7]],
])
def test_cycle_errors_refuse_missing_or_garbled_edges(sets):
    with pytest.raises(quad.QuadError):
        quad.cycle_errors(sets)


def test_a_flat_phase_has_no_falling_edge():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(quad.QuadError):
        quad.falling_edges(time, np.full_like(time, 0.7), 0.35)


# worst over seeds and spacings

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_finds_the_largest_magnitude_in_either_order(order):
    errors = {1: [0.5 * PS, -0.2 * PS, 0.1 * PS, -0.4 * PS], 2: [0.1 * PS, 0.3 * PS, -1.5 * PS, 1.1 * PS]}
    found = quad.worst({seed: errors[seed] for seed in order})
    assert found[0] == 2 and found[1] == 2
    assert found[2] == pytest.approx(-1.5 * PS)


@pytest.mark.parametrize("values", [[0.2, -0.9, 0.3, 0.4], [0.2, 0.3, 0.4, -0.9]])
def test_worst_within_a_seed_in_either_order(values):
    seed, index, value = quad.worst({7: [v * PS for v in values]})
    assert seed == 7 and values[index] == -0.9 and value == pytest.approx(-0.9 * PS)


@pytest.mark.parametrize("errors", [{}, {1: [0.1, 0.2, 0.3]}, {1: [0.1, np.nan, 0.2, 0.3]}])
def test_worst_refuses_missing_values(errors):
    with pytest.raises(quad.QuadError):
        quad.worst(errors)


# trim sweep

@pytest.mark.parametrize("positions, step, index", [
    ([0.0, 0.02, 0.05, 0.04], 0.03, 1),
    ([0.04, 0.05, 0.02, 0.0], 0.03, 1),
    ([1.0, 1.2, 1.25], 0.2, 0),
])
def test_largest_step_between_codes(positions, step, index):
    found = quad.largest_step(positions)
    assert found[0] == pytest.approx(step) and found[1] == index


@pytest.mark.parametrize("positions", [[], [0.1], [0.1, np.nan, 0.2]])
def test_largest_step_refuses_short_or_garbled_input(positions):
    with pytest.raises(quad.QuadError):
        quad.largest_step(positions)


# product taps

def test_taps_come_from_the_top_level(tmp_path):
    cells = quad.subcircuits(Path(quad.ROOT, "circuits", "ring.sp").read_text()
                             + Path(quad.ROOT, "circuits", "outbuf.sp").read_text())
    taps = quad.buffer_taps(cells)
    phases = {output: node for _, node, output, _ in taps}
    assert [phases[f"ph{k}"] for k in range(4)] == ["p0", "p2", "p4", "p6"]

    top = Path(quad.TOP).read_text().replace("Xbuf1 p2 ", "Xbuf1 p3 ")
    moved = tmp_path / "pll_top.sp"
    moved.write_text(top)
    with pytest.raises(quad.QuadError):
        quad.buffer_taps(cells, moved)
    moved.write_text(Path(quad.TOP).read_text().replace("Xbuf1 p2 ", "Xbuf1 p1 ").replace("Xclk0 p1 ", "Xclk0 p2 "))
    assert {output: node for _, node, output, _ in quad.buffer_taps(cells, moved)}["ph1"] == "p1"


# ring node period for the buffer decks

def test_last_period_of_a_clock():
    time = np.arange(0.0, 2e-9, 0.5e-12)
    values = 0.35 + 0.3 * np.sin(2 * np.pi * 4e9 * time - 0.3)
    first = 0.3 / (2 * np.pi * 4e9)
    begin, end, inside, wave = quad.last_period(time, values, 0.35, 0.5e-9)
    assert begin == pytest.approx(first + 6 * PERIOD, abs=0.02 * PS)
    assert end == pytest.approx(first + 7 * PERIOD, abs=0.02 * PS)
    assert np.all((inside > begin) & (inside < end)) and wave.size == inside.size


def test_last_period_needs_two_rising_edges_after_settling():
    time = np.arange(0.0, 1e-9, 0.5e-12)
    values = 0.35 + 0.3 * np.sin(2 * np.pi * 4e9 * time)
    with pytest.raises(quad.QuadError):
        quad.last_period(time, values, 0.35, 0.8e-9)


# ring frequency over the seeds

def test_frequency_spread_in_percent():
    periods = [1 / 3.8e9, 1 / 4.0e9, 1 / 4.2e9]
    low, high, sigma = quad.frequency_spread(periods, 4.0e9)
    assert low == pytest.approx(-5.0)
    assert high == pytest.approx(5.0)
    assert sigma == pytest.approx(5.0)


def test_frequency_spread_in_either_order():
    assert quad.frequency_spread([1 / 4.2e9, 1 / 3.8e9], 4.0e9)[:2] == pytest.approx((-5.0, 5.0))


def test_frequency_spread_refuses_garbled_input():
    for periods in ([1 / 4e9], [1 / 4e9, float("nan")], [1 / 4e9, -1e-10]):
        with pytest.raises(ValueError):
            quad.frequency_spread(periods, 4.0e9)
