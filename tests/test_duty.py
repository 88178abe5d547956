import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import duty  # noqa: E402

PERIOD = 250e-12


def clock(duty_fraction, periods=6, edge=10e-12, step=0.25e-12, high=0.7, delay=30e-12):
    """Trapezoidal clock whose high time at mid swing is duty_fraction of the period."""
    time = np.arange(0.0, periods * PERIOD, step)
    phase = np.mod(time - delay + edge, PERIOD) - edge
    width = duty_fraction * PERIOD
    wave = np.clip(np.minimum(phase / edge + 0.5, (width - phase) / edge + 0.5), 0.0, 1.0)
    return time, high * wave


# average over whole periods

def test_average_of_a_known_clock():
    time, wave = clock(0.30)
    assert duty.average_over_periods(time, wave, 77e-12, PERIOD, 3) == pytest.approx(0.21, abs=2e-5)


def test_average_depends_on_whole_periods_not_on_the_start():
    time, wave = clock(0.62)
    first = duty.average_over_periods(time, wave, 40e-12, PERIOD, 2)
    second = duty.average_over_periods(time, wave, 191e-12, PERIOD, 2)
    assert first == pytest.approx(second, abs=1e-6)
    assert first == pytest.approx(0.434, abs=2e-5)


def test_average_refuses_a_window_past_the_run():
    time, wave = clock(0.5, periods=3)
    with pytest.raises(ValueError):
        duty.average_over_periods(time, wave, 0.2e-9, PERIOD, 3)


def test_average_refuses_garbled_samples():
    time, wave = clock(0.5)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        duty.average_over_periods(time, wave, 0.0, PERIOD, 2)
    with pytest.raises(ValueError):
        duty.average_over_periods(time[::-1], wave, 0.0, PERIOD, 2)


# duty from edges

def test_duty_of_a_known_clock():
    time, wave = clock(0.40)
    assert duty.duty_over_periods(time, wave, 0.35, 0.1e-9, 3) == pytest.approx(40.0, abs=0.01)


def test_duty_tells_the_edges_apart():
    time, wave = clock(0.40)
    assert duty.duty_over_periods(time, 0.7 - wave, 0.35, 0.1e-9, 3) == pytest.approx(60.0, abs=0.01)


def test_duty_needs_enough_whole_periods():
    time, wave = clock(0.5, periods=3)
    with pytest.raises(ValueError):
        duty.duty_over_periods(time, wave, 0.35, 0.1e-9, 4)


def test_duty_refuses_a_flat_or_garbled_wave():
    time, wave = clock(0.5)
    with pytest.raises(ValueError):
        duty.duty_over_periods(time, np.full_like(time, 0.2), 0.35, 0.0, 2)
    wave[10] = np.inf
    with pytest.raises(ValueError):
        duty.duty_over_periods(time, wave, 0.35, 0.0, 2)


# worst over seeds and phases

def test_worst_error_in_both_orders():
    assert duty.worst_error({(1, 0): 49.0, (2, 3): 52.5}) == (2.5, (2, 3))
    assert duty.worst_error({(2, 3): 52.5, (1, 0): 49.0}) == (2.5, (2, 3))
    assert duty.worst_error({(1, 0): 47.0, (2, 3): 51.0}) == (3.0, (1, 0))
    assert duty.worst_error({(2, 3): 51.0, (1, 0): 47.0}) == (3.0, (1, 0))


def test_worst_error_refuses_missing_values():
    with pytest.raises(ValueError):
        duty.worst_error({})
    with pytest.raises(ValueError):
        duty.worst_error({(1, 0): 50.2, (1, 1): None})
    with pytest.raises(ValueError):
        duty.worst_error({(1, 0): float("nan"), (1, 1): 50.2})


# detector offsets

def comparators(offsets):
    calls = []

    def decide(levels):
        calls.append(list(levels))
        return [level > offset for level, offset in zip(levels, offsets)]
    return decide, calls


def test_offsets_found_to_the_resolution():
    offsets = [3.1e-3, -1.7e-3, 0.02e-3, -11.9e-3]
    decide, calls = comparators(offsets)
    found = duty.offset_search(decide, 4, -16e-3, 16e-3, 8)
    assert found == pytest.approx(offsets, abs=32e-3 / 2 ** 9 + 1e-9)
    assert len(calls) == 10


def test_offset_outside_the_range_fails():
    decide, _ = comparators([1e-3, 17e-3])
    with pytest.raises(ValueError, match="outside"):
        duty.offset_search(decide, 2, -16e-3, 16e-3, 8)
    decide, _ = comparators([-17e-3, 1e-3])
    with pytest.raises(ValueError, match="outside"):
        duty.offset_search(decide, 2, -16e-3, 16e-3, 8)


def test_offset_search_refuses_a_stuck_or_short_answer():
    with pytest.raises(ValueError):
        duty.offset_search(lambda levels: [True] * len(levels), 4, -16e-3, 16e-3, 8)
    with pytest.raises(ValueError):
        duty.offset_search(lambda levels: [False, True], 4, -16e-3, 16e-3, 8)


# trim range and step

def test_trim_steps_of_a_known_curve():
    duties = 44.0 + 0.4 * np.arange(32)
    duties[20:] += 0.3
    step, below, above = duty.trim_steps(duties)
    assert step == pytest.approx(0.7)
    assert below == pytest.approx(-6.0)
    assert above == pytest.approx(44.0 + 0.4 * 31 + 0.3 - 50.0)


def test_trim_steps_refuse_a_falling_or_broken_curve():
    duties = 44.0 + 0.4 * np.arange(32)
    with pytest.raises(ValueError):
        duty.trim_steps(duties[::-1])
    broken = duties.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        duty.trim_steps(broken)
    with pytest.raises(ValueError):
        duty.trim_steps([50.0])


# ring edges as a source

def test_harmonics_of_a_known_wave():
    fraction = np.arange(256) / 256
    wave = 0.3 + 0.2 * np.cos(2 * np.pi * fraction + 0.4) + 0.05 * np.cos(6 * np.pi * fraction - 1.0)
    mean, amplitudes, angles = duty.harmonics(wave, 4)
    assert mean == pytest.approx(0.3)
    assert amplitudes == pytest.approx([0.2, 0.0, 0.05, 0.0], abs=1e-12)
    assert angles[0] == pytest.approx(0.4)
    assert angles[2] == pytest.approx(-1.0)
    assert duty.from_harmonics(fraction, mean, amplitudes, angles) == pytest.approx(wave)


def test_harmonics_refuse_too_few_or_garbled_samples():
    with pytest.raises(ValueError):
        duty.harmonics(np.zeros(40), 24)
    wave = np.zeros(256)
    wave[3] = np.nan
    with pytest.raises(ValueError):
        duty.harmonics(wave, 24)


def test_ring_source_repeats_the_period():
    samples = np.linspace(0.0, PERIOD, duty.SAMPLES, endpoint=False)
    wave = 0.315 + 0.3 * np.sin(2 * np.pi * samples / PERIOD) + 0.03 * np.sin(6 * np.pi * samples / PERIOD)
    ring = duty.RingEdges(PERIOD, 4.1e9, 40, {"p0": (samples, wave)})
    lines = ring.source("Bin", "in", "p0")
    assert lines[0] == "Bin in 0 V=0.315"
    assert len(lines) == duty.HARMONICS + 1
    assert lines[1].startswith("+ +0.3*cos(2.5132741e+10*time+")
    with pytest.raises(duty.BenchError):
        duty.RingEdges(PERIOD, 4.1e9, 40, {"p0": (samples, np.sign(wave - 0.315))}).source("Bin", "in", "p0")


# a search that ends at a code limit

def test_a_code_limit_fails_the_corner_whatever_its_duty():
    duties = {(1, 0): 50.3, (2, 1): 49.2}
    error, measured, key, failures = duty.trimmed_error(duties, {(1, 0): 20, (2, 1): 31})
    assert (error, failures) == (duty.FAILED_ERROR_PCT, [(2, 1)])
    assert measured == pytest.approx(0.8) and key == (2, 1)
    error, _, _, failures = duty.trimmed_error(duties, {(1, 0): 0, (2, 1): 12})
    assert (error, failures) == (duty.FAILED_ERROR_PCT, [(1, 0)])


def test_codes_inside_the_range_give_the_measured_error():
    duties = {(1, 0): 50.3, (2, 1): 49.2}
    error, _, key, failures = duty.trimmed_error(duties, {(1, 0): 1, (2, 1): 30})
    assert error == pytest.approx(0.8) and key == (2, 1) and failures == []
    with pytest.raises(ValueError):
        duty.trimmed_error(duties, {(1, 0): 1})


# mismatch copies of a seed

NETLIST = """
.subckt NAND2xp33_ASAP7_75t_R VSS VDD A B Y
NM0 Y A n1 VSS nmos_rvt l=2e-08 nfin=2 $x=0.071 $y=0.027
NM1 n1 B VSS VSS nmos_rvt l=2e-08 nfin=2 $x=0.125 $y=0.027
.ends NAND2xp33_ASAP7_75t_R
.subckt outbuf p_in t0 t1 t2 t3 t4 ph_out vdd vss
Nin_p ph_out p_in vdd vdd pmos_lvt l=20n nfin=4 $ input
.ends outbuf
.subckt dutydet ph vref_duty clk dcomp vdd vss
Rav1 ph avg 100k
Ntail tail clk vss vss nmos_lvt l=20n nfin=32 $ tail
Xset vss vdd on dcompb dcomp NAND2xp33_ASAP7_75t_R
.ends dutydet
"""


def test_every_seed_device_keeps_its_draw(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    setup = duty.Setup(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(tmp_path), "tt", 0.7)
    path, devices = setup.seed_cells(5)
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("N")]
    assert devices == len(lines) == 4 * 1 + 4 * 3
    for line in lines:
        draw = line.index("delvtrand=")
        assert "$" not in line[:draw]
    assert duty.input_ladder(setup.cells).splitlines()[1] == "Rav1 ph avg 100k"
