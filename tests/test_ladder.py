import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ladder  # noqa: E402
from spice import BenchError  # noqa: E402


def exponential_step(start, initial, final, tau, stop=200e-9, step=10e-12):
    """First-order step from initial to final at start, sampled on a fixed grid."""
    time = np.arange(0.0, stop, step)
    wave = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, wave


# SETTLING

def test_settling_of_a_falling_exponential():
    time, wave = exponential_step(20e-9, 0.350, 0.233, 5e-9)
    settle = ladder.settling_time(time, wave, 20e-9, 190e-9, 2e-3)
    assert settle == pytest.approx(5e-9 * np.log(0.117 / 2e-3), abs=0.02e-9)


def test_settling_of_a_rising_exponential_scales_with_tau():
    time, wave = exponential_step(20e-9, 0.233, 0.467, 10e-9)
    settle = ladder.settling_time(time, wave, 20e-9, 190e-9, 2e-3)
    assert settle == pytest.approx(10e-9 * np.log(0.234 / 2e-3), abs=0.02e-9)


def test_late_excursion_sets_the_settling_time():
    time = np.arange(0.0, 200e-9, 10e-12)
    wave = np.full_like(time, 0.3)
    wave[time >= 20e-9] = 0.2
    bump = (time >= 60e-9) & (time < 70e-9)
    wave[bump] = 0.2 + 5e-3
    settle = ladder.settling_time(time, wave, 20e-9, 190e-9, 2e-3)
    assert settle == pytest.approx(50e-9, abs=0.02e-9)


def test_step_still_moving_at_the_end_fails():
    time = np.arange(0.0, 200e-9, 10e-12)
    wave = 0.2 + 0.05 * time / 200e-9
    with pytest.raises(BenchError, match="not settled"):
        ladder.settling_time(time, wave, 20e-9, 190e-9, 2e-3)


def test_garbled_or_short_waveform_fails():
    time, wave = exponential_step(20e-9, 0.350, 0.233, 5e-9)
    broken = wave.copy()
    broken[5000] = np.nan
    with pytest.raises(BenchError):
        ladder.settling_time(time, broken, 20e-9, 190e-9, 2e-3)
    with pytest.raises(BenchError):
        ladder.settling_time(time, wave, 20e-9, 250e-9, 2e-3)
    with pytest.raises(BenchError):
        ladder.settling_time(time[:-1], wave, 20e-9, 190e-9, 2e-3)


# CODE ERROR

def test_worst_code_error_in_both_orders():
    lsb = 0.7 / 144
    ideal = {code: ladder.ideal_fine(code, 0.7) for code in (0, 16, 31)}
    offsets = {0: 0.1 * lsb, 16: -0.3 * lsb, 31: 0.2 * lsb}
    measured = {code: ideal[code] + offsets[code] for code in ideal}
    assert ladder.worst_code_error(measured, ideal, lsb) == (pytest.approx(0.3), 16)
    reverse = {code: measured[code] for code in reversed(list(measured))}
    assert ladder.worst_code_error(reverse, ideal, lsb) == (pytest.approx(0.3), 16)


def test_worst_code_error_needs_every_code():
    ideal = {0: 0.27, 16: 0.35}
    with pytest.raises(BenchError):
        ladder.worst_code_error({0: 0.27}, ideal, 0.7 / 144)
    with pytest.raises(BenchError):
        ladder.worst_code_error({0: 0.27, 16: float("nan")}, ideal, 0.7 / 144)


def test_ideal_window():
    assert ladder.ideal_fine(16, 0.7) == pytest.approx(0.35)
    assert ladder.ideal_fine(0, 0.7) == pytest.approx(0.7 * 56 / 144)
    assert ladder.ideal_fine(31, 0.7) - ladder.ideal_fine(30, 0.7) == pytest.approx(0.7 / 144)
    with pytest.raises(BenchError):
        ladder.ideal_fine(32, 0.7)


# DRIVERS

def test_sources_hold_the_complement_of_the_logic_level():
    levels = ladder.logic_levels(16, tap1=1)
    assert [levels[f"code{b}"] for b in range(5)] == [0, 0, 0, 0, 1]
    assert (levels["tap0"], levels["tap1"], levels["force"]) == (0, 1, 1)
    source = ladder.pwl([(0.0, 0), (20e-9, 1)], 0.7)
    values = [float(v) for v in source[4:-1].split()]
    assert values == pytest.approx([0.0, 0.7, 20e-9, 0.7, 20e-9 + ladder.EDGE, 0.0])


# IDLE LEAKAGE

def test_largest_magnitude_keeps_the_sign_in_either_order():
    assert ladder.largest_magnitude([-1.2e-9, 0.3e-9]) == pytest.approx(-1.2e-9)
    assert ladder.largest_magnitude([0.3e-9, -1.2e-9]) == pytest.approx(-1.2e-9)
    assert ladder.largest_magnitude([0.2e-9, 2.0e-9, -1.0e-9]) == pytest.approx(2.0e-9)


def test_largest_magnitude_rejects_missing_values():
    with pytest.raises(BenchError):
        ladder.largest_magnitude([])
    with pytest.raises(BenchError):
        ladder.largest_magnitude([1e-9, np.nan])
