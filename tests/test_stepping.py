import dataclasses
import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.parameters import LoopParameters  # noqa: E402
from model.stepping import Controls, Filter, Loop  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
N = 16
I_STRONG = 200e-6
I_WEAK = 20e-6
C1 = 30e-12
C2 = 0.8e-12


def parameters(frequency=N * FREF, kvco=0.0, **changes):
    """A flat ring at frequency (or one with slope kvco about 0.35 V) and symmetric, constant pumps."""
    vctrl = [0.2, 0.5]
    tuning = [[frequency + kvco * (v - 0.35) for v in vctrl] for _ in range(64)]
    values = dict(
        corner="test", vdd_v=0.7, fref_hz=FREF,
        tuning_vctrl_v=vctrl, tuning_frequency_hz=tuning, half_step=0.0,
        strong_vctrl_v=[0.0, 0.7], strong_up_a=[I_STRONG] * 2, strong_down_a=[I_STRONG] * 2,
        weak_vctrl_v=[0.0, 0.7], weak_up_a=[[I_WEAK] * 2] * 8, weak_down_a=[[I_WEAK] * 2] * 8,
        r_ohm=10e3, c1_f=C1, c2_f=C2, vmid_v=0.35, precharge_tau_s=20e-9,
        pfd_reset_s=40e-12, lockind_tau_s=32e-9, lockind_assert_deg=17.5, lockind_release_deg=36.7,
        div_delay_s=0.0, div_q_offset_deg=0.0, restart_latency_s=0.0,
        band_codes=[31, 32], band_vctrl_v=vctrl, band_kvco_hz_per_v=[[kvco] * 2] * 2,
        band_varactor_f=[[150e-15, 200e-15]] * 2, source="synthetic")
    values.update(changes)
    return LoopParameters(**values)


def charge(loop):
    return C1 * loop.vc1 + C2 * loop.vctrl


def rises(edges, signal):
    return [time for time, name, level in edges if name == signal and level]


# ring and divider

def test_frequency_error_gives_known_drift():
    error = 0.004
    loop = Loop(parameters(N * FREF * (1 + error)), vctrl=0.35)
    edges = []
    for _ in range(12):
        edges += loop.step(Controls(restart=False))

    div = rises(edges, "div")
    assert len(div) >= 10
    spacing = [b - a for a, b in zip(div, div[1:])]
    drift = TREF - N / (N * FREF * (1 + error))
    for value in spacing:
        assert TREF - value == pytest.approx(drift, rel=1e-6, abs=0)


def test_first_edge_after_release():
    delay = 30e-12
    loop = Loop(parameters(div_delay_s=delay), ring_phase=0.25, vctrl=0.35)
    loop.step(Controls(restart=True))
    edges = loop.step(Controls(restart=False))
    edges += loop.step(Controls(restart=False))

    # the ring edge at phase 1 comes 0.75 periods after release and counts as the first
    release = TREF
    expected = release + (N - 0.25) / (N * FREF) + delay
    assert rises(edges, "div")[0] == pytest.approx(expected, abs=1e-15)


def test_negative_restart_latency_moves_the_first_edge_earlier():
    latency = -100e-12
    edges = {}
    for value in (0.0, latency):
        loop = Loop(parameters(restart_latency_s=value), ring_phase=0.25, vctrl=0.35)
        loop.step(Controls(restart=True))
        found = loop.step(Controls(restart=False)) + loop.step(Controls(restart=False))
        edges[value] = rises(found, "div")[0]

    # 100 ps before the release the ring stood at phase -0.15, so its count starts a period earlier
    assert edges[0.0] - edges[latency] == pytest.approx(1 / (N * FREF), abs=1e-15)


def test_restart_latency_before_the_counted_edges_is_refused():
    with pytest.raises(ValueError, match="restart latency"):
        Loop(parameters(restart_latency_s=-2e-9))


def test_div_q_quarter_period_after_div():
    loop = Loop(parameters(), vctrl=0.35)
    edges = []
    for _ in range(4):
        edges += loop.step(Controls(restart=False))
    div, div_q = rises(edges, "div"), rises(edges, "div_q")
    assert div_q[0] - div[0] == pytest.approx(TREF / 4, abs=1e-15)


def test_restart_holds_div_low():
    loop = Loop(parameters(), vctrl=0.35)
    for _ in range(3):
        loop.step(Controls(restart=False))
    edges = []
    for _ in range(4):
        edges += loop.step(Controls(restart=True))
    assert rises(edges, "div") == []
    assert not loop.pin["div"] and not loop.pin["div_q"]


# detectors and pumps

def test_pfd_phase_error_pumps_known_charge():
    lag = 100e-12
    loop = Loop(parameters(div_delay_s=lag), vctrl=0.35)
    loop.step(Controls(restart=False))
    loop.step(Controls(restart=False))
    before = charge(loop)
    for _ in range(4):
        loop.step(Controls(restart=False, en_strong=True))
    assert (charge(loop) - before) / 4 == pytest.approx(I_STRONG * lag, rel=1e-3, abs=0)


def test_pfd_saturates_beyond_a_period():
    # a ring at half the target frequency never returns div in time, so up stays on
    loop = Loop(parameters(N * FREF / 2.2), vctrl=0.35)
    loop.step(Controls(restart=False))
    before = charge(loop)
    loop.step(Controls(restart=False, en_strong=True))
    assert loop.fill == pytest.approx(1.0, rel=1e-9, abs=0)
    assert charge(loop) - before == pytest.approx(I_STRONG * TREF, rel=1e-6, abs=0)


def test_xor_at_lock_point_pumps_nothing():
    loop = Loop(parameters(), vctrl=0.35)
    loop.step(Controls(restart=False))
    loop.step(Controls(restart=False))
    before = charge(loop)
    for _ in range(4):
        loop.step(Controls(restart=False, en_weak=True))
    assert abs(charge(loop) - before) < 1e-6 * I_WEAK * TREF


def test_xor_offset_pumps_known_charge():
    offset_deg = 10.0
    loop = Loop(parameters(div_q_offset_deg=offset_deg), vctrl=0.35)
    loop.step(Controls(restart=False))
    loop.step(Controls(restart=False))
    before = charge(loop)
    for _ in range(4):
        loop.step(Controls(restart=False, en_weak=True))

    # a late div_q widens both XOR pulses, which pumps up
    shift = offset_deg / 360 * TREF
    assert (charge(loop) - before) / 4 == pytest.approx(4 * I_WEAK * shift, rel=1e-3, abs=0)


# filter and precharge

def test_filter_conserves_charge_and_settles_to_i_r():
    network = Filter(10e3, C1, C2)
    current, dt = 20e-6, 200e-9
    vctrl, vc1, _ = network.advance(0.3, 0.3, current, dt)
    assert C1 * vc1 + C2 * vctrl == pytest.approx((C1 + C2) * 0.3 + current * dt, rel=1e-12, abs=0)
    assert vctrl - vc1 == pytest.approx(current * 10e3 * C1 / (C1 + C2), rel=1e-9, abs=0)


def test_filter_area_matches_fine_steps():
    network = Filter(10e3, C1, C2)
    _, _, area = network.advance(0.3, 0.25, 50e-6, 4e-9)
    vctrl, vc1, total = 0.3, 0.25, 0.0
    for _ in range(4000):
        vctrl, vc1, piece = network.advance(vctrl, vc1, 50e-6, 1e-12)
        total += piece
    assert area == pytest.approx(total, rel=1e-9, abs=0)


def test_precharge_reaches_vmid():
    loop = Loop(parameters(), vctrl=0.0)
    for _ in range(25):
        loop.step(Controls(restart=True, pre=True, en_strong=True))
    remaining = 0.35 * math.exp(-25 * TREF / 20e-9)
    assert 0.35 - loop.vctrl == pytest.approx(remaining, rel=1e-9, abs=0)
    assert 0.35 - loop.vc1 == pytest.approx(remaining, rel=1e-9, abs=0)


# lock indicator

@pytest.mark.parametrize("lag_deg, locked", [(10.0, True), (25.0, True), (45.0, False)])
def test_lock_indicator_levels(lag_deg, locked):
    loop = Loop(parameters(div_delay_s=lag_deg / 360 * TREF), vctrl=0.35)
    loop.lock_ind = not locked
    for _ in range(60):
        loop.step(Controls(restart=False))

    # 25 degrees sits between the levels, so the indicator keeps its state
    expected = locked if lag_deg != 25.0 else not locked
    assert loop.lock_ind == expected
    assert loop.fill == pytest.approx(lag_deg / 360 + 40e-12 / TREF, rel=1e-6, abs=0)


# parameters

def test_parameters_round_trip(tmp_path):
    original = parameters(kvco=500e6)
    path = tmp_path / "loop.json"
    original.to_json(path)
    assert LoopParameters.from_json(path) == original


def test_parameters_reject_missing_field(tmp_path):
    values = dataclasses.asdict(parameters())
    del values["c2_f"]
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ValueError, match="c2_f"):
        LoopParameters.from_json(path)


def test_parameters_reject_short_tuning():
    with pytest.raises(ValueError):
        parameters(tuning_frequency_hz=[[4e9, 4.1e9]] * 63)


def test_search_band_is_the_highest_slow_band():
    tuning = [[4e9 * 1.01 ** (band - 32)] * 2 for band in range(64)]
    assert parameters(tuning_frequency_hz=tuning).search_band(16) == 31
    assert parameters(tuning_frequency_hz=tuning, half_step=-0.005).search_band(16) == 32
    with pytest.raises(ValueError, match="edge of the bank"):
        parameters(tuning_frequency_hz=tuning).search_band(30)


def test_parameters_reject_band_tables_of_the_wrong_shape():
    with pytest.raises(ValueError, match="band_varactor_f"):
        parameters(band_varactor_f=[[150e-15, 200e-15]])
    with pytest.raises(ValueError, match="band_codes"):
        parameters(band_codes=[31, 31])
