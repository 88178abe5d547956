import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import drift  # noqa: E402


def frequency(temperature, supply, vctrl):
    return 4.0e9 * (1 - 9e-4 * (temperature - 25) + 2e-6 * (temperature - 25) ** 2) \
        * (1 + 1.2 * (supply - 0.7)) * (1 + 0.1 * (vctrl - 0.35))


def surface():
    points = []
    for temperature in drift.TEMPERATURES:
        for supply in drift.SUPPLIES:
            points.append({"temperature": temperature, "supply": supply,
                           "grid_hz": list(frequency(temperature, supply, drift.GRID)),
                           "low": 0.1, "high": supply - 0.1})
    return drift.Surface(points)


def test_surface_is_exact_for_quadratic_drift():
    found = surface().curve(60.0, 0.68)
    assert found == pytest.approx(frequency(60.0, 0.68, drift.GRID), rel=1e-9)


def test_needed_control_and_its_sign():
    shape = surface()
    assert shape.needed(25.0, 0.7) == pytest.approx(0.35, abs=1e-6)
    # a hotter ring is slower, so it needs more control
    assert shape.needed(35.0, 0.7) > 0.35 > shape.needed(15.0, 0.7)
    assert shape.needed(125.0, 0.665) is None


def test_short_sweep_is_refused():
    points = [{"temperature": t, "supply": v, "grid_hz": [4e9] * drift.GRID.size, "low": 0.1, "high": 0.5}
              for t in drift.TEMPERATURES for v in drift.SUPPLIES]
    with pytest.raises(drift.DriftError):
        drift.Surface(points)


def test_path_points_end_on_each_waypoint():
    points = drift.path_points([(25.0, 0.7), (125.0, 0.7), (125.0, 0.665)], 4)
    assert len(points) == 8
    assert points[3] == (125.0, 0.7) and points[-1] == pytest.approx((125.0, 0.665))
    assert points[0] == (50.0, 0.7)


def test_window_exits_both_sides_and_return():
    settled = drift.SETTLED_CYCLES
    rows = [(25.0, 0.7, 0.35, 0.0)] * 10 + [(60.0, 0.7, 0.51, 0.0)] * 10 + [(70.0, 0.7, 0.45, 0.0)] * settled
    rows += [(90.0, 0.665, 0.15, 0.0)] * 5
    events, slips = drift.window_exits(rows)
    assert [event["event"] for event in events] == ["above vdd - 0.2 V", "back inside", "below 0.2 V"]
    assert events[0]["temperature"] == 60.0 and events[2]["supply"] == 0.665
    assert slips == 0


def test_brief_return_does_not_count_and_slips_are_counted():
    rows = [(25.0, 0.7, 0.55, 170.0), (26.0, 0.7, 0.45, -170.0), (27.0, 0.7, 0.55, 170.0)]
    events, slips = drift.window_exits(rows)
    assert [event["event"] for event in events] == ["above vdd - 0.2 V"]
    assert slips == 2


def test_flat_top_that_misses_the_target_is_not_reached():
    points = [{"temperature": t, "supply": v, "grid_hz": list(np.minimum(3.9e9 + 1e8 * drift.GRID, 3.95e9)),
               "low": 0.1, "high": v - 0.1} for t in drift.TEMPERATURES for v in drift.SUPPLIES]
    assert drift.Surface(points).needed(25.0, 0.7) is None


def test_held_ranges_follow_the_supply():
    ranges = drift.held_ranges(surface())
    low, high = ranges[0.7]
    assert low < 25.0 < high
    assert ranges[0.735] is None or ranges[0.735][0] > low
    assert np.isfinite(low)


def test_leg_that_starts_outside_reports_its_return():
    rows = [(-40.0, 0.735, 0.1, 0.0)] * 3 + [(0.0, 0.735, 0.3, 0.0)] * drift.SETTLED_CYCLES
    events, _ = drift.window_exits(rows, start_inside=False)
    assert [event["event"] for event in events] == ["back inside"]
    assert events[0]["temperature"] == 0.0
