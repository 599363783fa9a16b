import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure
import monitor_dc


PERIOD = 250e-12


def square(time, delay, period=PERIOD):
    return np.where(((time - delay) % period) < period / 2, 0.7, 0.0)


def taps(lag_deg, points=20001):
    time = np.linspace(0, 10 * PERIOD, points)
    delay = lag_deg / 360 * PERIOD
    return time, square(time, 0), square(time, PERIOD / 2), square(time, delay), square(time, delay + PERIOD / 2)


# APPLIED PHASE

@pytest.mark.parametrize("lag", [80.0, 90.0, 100.0])
def test_applied_phase_reads_known_lag(lag):
    time, ip, in_, qp, qn = taps(lag)
    assert monitor_dc.applied_phase(time, ip, in_, qp, qn, PERIOD) == pytest.approx(lag, abs=0.1)


def test_applied_phase_sign_follows_which_leads():
    time, ip, in_, qp, qn = taps(100.0)
    assert monitor_dc.applied_phase(time, qp, qn, ip, in_, PERIOD) == pytest.approx(-100.0, abs=0.1)


def test_applied_phase_swapped_q_polarity_reads_opposite_side():
    time, ip, in_, qp, qn = taps(80.0)
    assert monitor_dc.applied_phase(time, ip, in_, qn, qp, PERIOD) == pytest.approx(-100.0, abs=0.1)


def test_applied_phase_flat_taps_fail():
    time = np.linspace(0, 10 * PERIOD, 1001)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        monitor_dc.applied_phase(time, flat, flat, flat, flat, PERIOD)


# READINGS

def test_phase_from_duty_inverts_only_with_q_inverted():
    assert monitor_dc.phase_from_duty(100.0, 0) == pytest.approx(100.0)
    assert monitor_dc.phase_from_duty(100.0, 1) == pytest.approx(80.0)


def test_phase_from_duty_rejects_impossible_duty():
    with pytest.raises(measure.MeasureError):
        monitor_dc.phase_from_duty(190.0, 0)


def test_code_of_ladder_points():
    assert monitor_dc.code_of(0.35, 0.7) == pytest.approx(16.0)
    assert monitor_dc.code_of(0.7 * 57 / 144, 0.7) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        monitor_dc.code_of(0.35, 0.0)


# SETTLING

def exponential(tau, final=0.35, start=1e-9, stop=100e-9, points=20001):
    time = np.linspace(0, stop, points)
    signal = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_settling_time_of_known_exponential():
    tau = 5e-9
    time, signal = exponential(tau)
    expected = tau * np.log(0.35 / 1e-3)
    assert monitor_dc.settling_time(time, signal, 0.35, 1e-3, 1e-9) == pytest.approx(expected, rel=0.01)


def test_settling_time_from_above_and_below_agree():
    time, rising = exponential(5e-9)
    falling = 0.7 - rising
    up = monitor_dc.settling_time(time, rising, 0.35, 1e-3, 1e-9)
    down = monitor_dc.settling_time(time, falling, 0.35, 1e-3, 1e-9)
    assert up == pytest.approx(down, rel=1e-3)


def test_settling_time_counts_a_late_excursion():
    time, signal = exponential(5e-9)
    bump = (time > 60e-9) & (time < 61e-9)
    signal = signal + np.where(bump, 5e-3, 0.0)
    assert monitor_dc.settling_time(time, signal, 0.35, 1e-3, 1e-9) == pytest.approx(60e-9, abs=0.1e-9)


def test_settling_time_unsettled_run_fails():
    time, signal = exponential(50e-9)
    with pytest.raises(measure.MeasureError):
        monitor_dc.settling_time(time, signal, 0.35, 1e-3, 1e-9)


def test_settling_time_garbled_input_fails():
    time, signal = exponential(5e-9)
    signal[100] = np.nan
    with pytest.raises(measure.MeasureError):
        monitor_dc.settling_time(time, signal, 0.35, 1e-3, 1e-9)
    with pytest.raises(measure.MeasureError):
        monitor_dc.settling_time(time[:10], signal, 0.35, 1e-3, 1e-9)
