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

def test_trim_step_of_the_design_law():
    codes = [0, 4, 8, 15]
    currents = [(16 + code) * 2.0e-6 for code in codes]
    step, residual = pump.trim_step(codes, currents)
    assert step == pytest.approx(2.0e-6)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_trim_step_reports_a_bent_law_in_steps():
    codes = [0, 4, 8, 15]
    currents = [(16 + code) * 2.0e-6 for code in codes]
    currents[-1] -= 1.0e-6
    step, residual = pump.trim_step(codes, currents)
    # Half a step off at code 15 pulls the fitted step to 1.933 uA and leaves 0.17 steps.
    assert step == pytest.approx(1.9328e-6, rel=1e-4)
    assert residual == pytest.approx(0.1728, abs=1e-3)


def test_trim_step_rejects_a_falling_or_short_law():
    with pytest.raises(BenchError):
        pump.trim_step([0, 15], [62e-6, 32e-6])
    with pytest.raises(BenchError):
        pump.trim_step([4], [40e-6])
    with pytest.raises(BenchError):
        pump.trim_step([0, 4, 4], [32e-6, 40e-6, 40e-6])


def test_law_error_is_zero_on_the_design_law_at_any_corner():
    codes = [0, 4, 8, 15]
    currents = [(16 + code) * 2.0e-6 * 0.665 / (0.7 * 1.2) for code in codes]
    assert pump.law_error(codes, currents, 0.665, 1.2) == pytest.approx(0.0, abs=1e-9)


def test_law_error_keeps_the_sign_of_the_worst_code_in_either_order():
    codes = [0, 15]
    assert pump.law_error(codes, [32.3e-6, 61.3e-6], 0.7, 1.0) == pytest.approx((61.3 / 62 - 1) * 100)
    assert pump.law_error(codes[::-1], [61.3e-6, 32.3e-6], 0.7, 1.0) == pytest.approx((61.3 / 62 - 1) * 100)
    assert pump.law_error(codes, [32.6e-6, 61.9e-6], 0.7, 1.0) == pytest.approx((32.6 / 32 - 1) * 100)


def test_law_error_catches_the_first_cut_law():
    codes = [0, 4, 8, 15]
    currents = [(16 + code) / 24 * 40e-6 for code in codes]
    assert pump.law_error(codes, currents, 0.7, 1.0) < -15
    with pytest.raises(BenchError):
        pump.law_error(codes, currents[:3], 0.7, 1.0)
