import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linear  # noqa: E402
from model.parameters import LoopValues  # noqa: E402

KVCO = 500e6
R, C1, C2 = 10e3, 30e-12, 0.8e-12


def hold(iw=20e-6, kvco=KVCO, ndiv=16):
    return linear.Loop.hold(iw, kvco, R, C1, C2, ndiv)


# the plan's loop budget at N = 16

def test_hold_loop_meets_the_plan_figures():
    unity, margin = hold().unity_gain()
    assert unity == pytest.approx(3.8e6, rel=0.03)
    assert margin == pytest.approx(71, abs=1.0)
    assert hold().bandwidth() == pytest.approx(5.3e6, rel=0.03)
    assert hold().peaking_db() == pytest.approx(0.9, abs=0.1)


def test_double_pump_current_misses_the_plan_figures():
    unity, _ = hold(iw=40e-6).unity_gain()
    assert unity > 1.5 * 3.8e6
    assert hold(iw=40e-6).bandwidth() > 1.5 * 5.3e6


def test_swapped_sign_is_unstable():
    loop = linear.Loop(-linear.xor_gain(20e-6), KVCO, R, C1, C2, 16)
    with pytest.raises(linear.LoopError):
        loop.bandwidth()
    with pytest.raises(linear.LoopError):
        loop.step_response([0.0, 1e-6])


def test_detector_gains():
    assert linear.xor_gain(20e-6) == pytest.approx(12.73e-6, rel=1e-3)
    assert linear.pfd_gain(200e-6) == pytest.approx(31.83e-6, rel=1e-3)


def test_bandwidth_grows_with_kvco_and_falls_with_n():
    assert hold(kvco=250e6).bandwidth() < hold().bandwidth() < hold(kvco=1000e6).bandwidth()
    assert hold(ndiv=18).bandwidth() < hold(ndiv=14).bandwidth()


# the loop built from block values

def values(**changes):
    """Flat pumps of 2.5 uA x (4 + code) and 200 uA, two bands with Kvco and varactor load rising with vctrl."""
    weak = [[2.5e-6 * (4 + code)] * 2 for code in range(8)]
    fields = dict(fref_hz=250e6, strong_vctrl_v=[0.0, 0.7], strong_up_a=[200e-6] * 2, strong_down_a=[180e-6] * 2,
                  weak_vctrl_v=[0.0, 0.7], weak_up_a=weak, weak_down_a=weak, r_ohm=R, c1_f=C1, c2_f=C2,
                  band_codes=[20, 21], band_vctrl_v=[0.2, 0.5],
                  band_kvco_hz_per_v=[[400e6, 600e6], [420e6, 630e6]],
                  band_varactor_f=[[150e-15, 210e-15], [140e-15, 200e-15]])
    fields.update(changes)
    return LoopValues(**fields)


def test_build_takes_the_hold_code_band_and_varactors():
    loop = linear.Loop.build(values(), "hold", 14, 21, 0.35)
    assert loop.current == pytest.approx(2.5e-6 * (4 + 5))
    assert loop.kvco == pytest.approx(525e6)
    assert loop.c2 == pytest.approx(C2 + 170e-15)
    assert loop.kd == pytest.approx(linear.xor_gain(22.5e-6))
    assert linear.Loop.build(values(), "hold", 18, 21, 0.35).current == pytest.approx(2.5e-6 * (4 + 3))


def test_build_acquisition_takes_the_mean_of_up_and_down():
    loop = linear.Loop.build(values(), "acquisition", 16, 20, 0.2)
    assert loop.kd == pytest.approx(linear.pfd_gain(190e-6))
    assert loop.update_hz == 250e6


def test_varactor_load_lowers_the_phase_margin():
    bare = linear.Loop.build(values(band_varactor_f=[[0.0, 0.0]] * 2), "hold", 16, 20, 0.5)
    loaded = linear.Loop.build(values(), "hold", 16, 20, 0.5)
    assert loaded.unity_gain()[1] < bare.unity_gain()[1] - 1.0
    assert loaded.peaking_db() > bare.peaking_db()


def test_build_refuses_a_band_without_a_sweep_and_vctrl_outside_it():
    with pytest.raises(linear.LoopError, match="band 22"):
        linear.Loop.build(values(), "hold", 16, 22, 0.35)
    with pytest.raises(linear.LoopError, match="outside"):
        linear.Loop.build(values(), "hold", 16, 20, 0.6)


# transfer functions

def test_reference_and_divider_pass_n_in_band():
    loop = hold()
    assert abs(loop.magnitude("reference", 1e3)[0]) == pytest.approx(16, rel=1e-3)
    assert abs(loop.magnitude("divider", 1e3)[0]) == pytest.approx(16, rel=1e-3)
    assert abs(loop.magnitude("reference", 1e9)[0]) < 0.1


def test_pump_noise_in_band_is_n_over_kd():
    loop = hold()
    assert abs(loop.magnitude("pump", 1e3)[0]) == pytest.approx(16 / linear.xor_gain(20e-6), rel=1e-3)


def test_ring_noise_is_high_passed():
    loop = hold()
    assert abs(loop.magnitude("ring", 1e3)[0]) < 1e-3
    assert abs(loop.magnitude("ring", 1e9)[0]) == pytest.approx(1.0, abs=1e-3)


def test_resistor_noise_falls_at_both_ends():
    loop = hold()
    kv = 2 * np.pi * KVCO
    # far below the loop the integrator in the loop takes it out in proportion to frequency
    low = abs(loop.magnitude("resistor", [1e3, 1e4]))
    assert low[1] / low[0] == pytest.approx(10, rel=0.02)
    # far above the loop the resistor reaches vctrl through C2 alone
    far = 2e9
    expected = C1 / abs(C1 + C2 + 2j * np.pi * far * R * C1 * C2) * kv / (2 * np.pi * far)
    assert abs(loop.magnitude("resistor", far)[0]) == pytest.approx(expected, rel=0.01)


def test_integrated_jitter_of_a_flat_floor():
    # -100 dBc/Hz in L(f) is 2e-10 rad^2/Hz one-sided, so 100 MHz of it gives 0.1414 rad
    frequency = np.logspace(3, 9, 20001)
    psd = np.full(frequency.size, 2e-10)
    jitter = linear.integrated_jitter_s(frequency, psd, 4e9, low=0.0 + 1e3, high=100e6 + 1e3)
    assert jitter == pytest.approx(np.sqrt(2e-10 * 100e6) / (2 * np.pi * 4e9), rel=1e-3)


def test_integrated_jitter_refuses_a_short_grid():
    frequency = np.logspace(5, 9, 100)
    with pytest.raises(ValueError):
        linear.integrated_jitter_s(frequency, np.ones(100), 4e9)


# phase step

def test_step_settles_to_the_step_with_the_plan_overshoot():
    times = np.linspace(0, 3e-6, 3001)
    response = hold().step_response(times)
    assert response[0] == 0.0
    assert response[-1] == pytest.approx(1.0, abs=2e-3)
    assert response.max() == pytest.approx(1.10, abs=0.01)
    assert times[np.argmax(response)] == pytest.approx(170e-9, abs=10e-9)


def test_step_follows_the_continuous_loop_within_the_update_lag():
    times = np.linspace(0, 1e-6, 1001)
    loop = hold()
    assert np.max(np.abs(loop.step_response(times) - loop.continuous_step(times))) < 0.04


def test_step_sees_a_factor_of_two_in_pump_current():
    times = np.array([30e-9])
    assert hold(iw=40e-6).step_response(times)[0] > 1.3 * hold().step_response(times)[0]


def test_step_before_zero_is_zero_and_times_must_increase():
    assert hold().step_response([-1e-9, 0.0]).tolist() == [0.0, 0.0]
    with pytest.raises(ValueError):
        hold().step_response([2e-9, 1e-9])
