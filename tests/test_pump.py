import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402
from spice import BenchError  # noqa: E402


# WINDOW DRIFT

def test_drift_is_the_spread_against_the_mid_window_value():
    currents = [40.4e-6, 40.2e-6, 40.0e-6, 39.6e-6, 39.2e-6]
    assert pump.window_drift(currents) == pytest.approx(1.2 / 40.0 * 100)


def test_drift_reads_a_peak_inside_the_window_in_either_direction():
    currents = [40.0e-6, 40.5e-6, 40.8e-6, 41.0e-6, 40.6e-6]
    assert pump.window_drift(currents) == pytest.approx(1.0 / 40.8 * 100)
    assert pump.window_drift(currents[::-1]) == pytest.approx(1.0 / 40.8 * 100)


def test_drift_rejects_garbled_tables():
    with pytest.raises(BenchError):
        pump.window_drift([40e-6, 39e-6])
    with pytest.raises(BenchError):
        pump.window_drift([40e-6, 39e-6, 38e-6, 37e-6])
    with pytest.raises(BenchError):
        pump.window_drift([40e-6, np.nan, 38e-6])
    with pytest.raises(BenchError):
        pump.window_drift([40e-6, -39e-6, 38e-6])


def test_window_levels_span_the_control_window():
    levels = pump.window_levels(0.665)
    assert levels[0] == pytest.approx(0.20)
    assert levels[-1] == pytest.approx(0.465)
    assert levels[len(levels) // 2] == pytest.approx(0.665 / 2)


# TRIM LAW

def test_trim_levels_drive_five_bits_least_first():
    assert pump.trim_levels(9) == "high 0 0 high 0"
    assert pump.trim_levels(16) == "0 0 0 0 high"
    assert pump.trim_levels(31) == "high high high high high"
    with pytest.raises(BenchError):
        pump.trim_levels(32)
    with pytest.raises(BenchError):
        pump.trim_levels(-1)


def test_trim_step_of_the_design_law():
    codes = [0, 9, 16, 31]
    currents = [(16 + code) * 1.6e-6 for code in codes]
    step, residual = pump.trim_step(codes, currents)
    assert step == pytest.approx(1.6e-6)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_trim_step_reports_a_bent_law_in_steps():
    codes = [0, 9, 16, 31]
    currents = [(16 + code) * 1.6e-6 for code in codes]
    currents[-1] -= 0.8e-6
    step, residual = pump.trim_step(codes, currents)
    # Half a step off at code 31 pulls the fitted step to 1.574 uA and leaves 0.16 steps.
    assert step == pytest.approx(1.5735e-6, rel=1e-4)
    assert residual == pytest.approx(0.1607, abs=1e-3)


def test_trim_step_rejects_a_falling_or_short_law():
    with pytest.raises(BenchError):
        pump.trim_step([0, 31], [75.2e-6, 25.6e-6])
    with pytest.raises(BenchError):
        pump.trim_step([9], [40e-6])
    with pytest.raises(BenchError):
        pump.trim_step([0, 9, 9], [25.6e-6, 40e-6, 40e-6])


def test_law_error_is_zero_on_the_design_law_at_any_corner():
    codes = [0, 9, 16, 31]
    currents = [(16 + code) * 1.6e-6 * 0.665 / (0.7 * 1.2) for code in codes]
    assert pump.law_error(codes, currents, 0.665, 1.2) == pytest.approx(0.0, abs=1e-9)


def test_law_error_keeps_the_sign_of_the_worst_code_in_either_order():
    codes = [0, 31]
    assert pump.law_error(codes, [25.8e-6, 74.4e-6], 0.7, 1.0) == pytest.approx((74.4 / 75.2 - 1) * 100)
    assert pump.law_error(codes[::-1], [74.4e-6, 25.8e-6], 0.7, 1.0) == pytest.approx((74.4 / 75.2 - 1) * 100)
    assert pump.law_error(codes, [26.0e-6, 75.0e-6], 0.7, 1.0) == pytest.approx((26.0 / 25.6 - 1) * 100)


def test_law_error_catches_the_four_bit_law():
    codes = [0, 9, 16, 31]
    currents = [(16 + code) * 2.0e-6 for code in codes]
    assert pump.law_error(codes, currents, 0.7, 1.0) == pytest.approx(25.0)
    with pytest.raises(BenchError):
        pump.law_error(codes, currents[:3], 0.7, 1.0)
