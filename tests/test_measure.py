import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402


def square(frequency, delay, stop, step=1e-12, vdd=0.7, rise=10e-12):
    """Trapezoidal clock sampled on a fixed grid."""
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    edge = rise * frequency
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - 0.5) / edge, 0, 1)
    return time, vdd * wave


# CROSSINGS

def test_crossings_find_rising_and_falling_edges():
    time, wave = square(1e9, 0.2e-9, 5e-9)
    rise = measure.crossings(time, wave, 0.35, "rise")
    fall = measure.crossings(time, wave, 0.35, "fall")
    assert rise[0] == pytest.approx(0.2e-9 + 5e-12, abs=0.05e-12)
    assert fall[0] == pytest.approx(0.7e-9 + 5e-12, abs=0.05e-12)
    assert np.allclose(np.diff(rise), 1e-9, atol=0.05e-12)


def test_crossings_reject_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 1.0], [0.0, 0.7, 0.0], 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 0.7], 0.35, "both")


# FREQUENCY

def test_frequency_of_a_known_clock():
    time, wave = square(4.0e9, 0.0, 10e-9)
    edges = measure.crossings(time, wave, 0.35)
    assert measure.frequency(edges) == pytest.approx(4.0e9, rel=1e-5)
    assert measure.frequency(edges, count=20) == pytest.approx(4.0e9, rel=1e-5)


def test_frequency_needs_enough_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9, 3e-9], count=5)


# EDGE OFFSETS

def test_edge_offsets_sign_follows_the_late_edge():
    reference = np.arange(10) * 4e-9
    late = measure.edge_offsets(reference, reference + 30e-12)
    early = measure.edge_offsets(reference, reference - 30e-12)
    assert np.allclose(late, 30e-12)
    assert np.allclose(early, -30e-12)


def test_edge_offsets_skip_unpaired_edges():
    reference = np.arange(10) * 4e-9
    feedback = np.delete(reference + 10e-12, 4)
    assert measure.edge_offsets(reference, feedback).size == 9
    with pytest.raises(measure.MeasureError):
        measure.edge_offsets(reference, np.array([100e-9]))


def test_edge_pairs_keep_the_reference_times():
    reference = np.arange(6) * 4e-9
    feedback = np.delete(reference - 20e-12, 2)
    times, offsets = measure.edge_pairs(reference, feedback)
    assert np.allclose(times, np.delete(reference, 2))
    assert np.allclose(offsets, -20e-12)


def test_run_pairs_leave_out_the_edge_at_the_end_of_the_run():
    # The run stops 5 ps after the reference edge at 100 ns (mid-level 5 ps into each edge); the
    # feedback edge comes 9 ps later, after the end.
    time, reference = square(250e6, 0.0, 100.010e-9)
    _, late = square(250e6, 9e-12, 100.010e-9)
    edges, offsets = measure.run_pairs(time, reference, late, 0.35, 10e-9, 4e-9)
    assert edges[0] == pytest.approx(12.005e-9, abs=1e-13) and edges[-1] == pytest.approx(96.005e-9, abs=1e-13)
    assert offsets == pytest.approx(np.full(edges.size, 9e-12), abs=1e-14)
    _, early = square(250e6, -9e-12, 100.010e-9)
    assert measure.run_pairs(time, reference, early, 0.35, 10e-9, 4e-9)[1] == pytest.approx(
        np.full(edges.size, -9e-12), abs=1e-14)


def test_run_pairs_fail_on_a_missing_feedback_edge():
    time, reference = square(250e6, 0.0, 100.010e-9)
    _, late = square(250e6, 9e-12, 100.010e-9)
    # no feedback edge near the reference edge at 52 ns
    late[(time > 50e-9) & (time < 55.99e-9)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.run_pairs(time, reference, late, 0.35, 10e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.run_pairs(time, reference, late, 0.35, 10e-9, 0.0)


def test_grid_offsets_take_the_reference_wander_out():
    period = 4e-9
    grid = 10e-9 + period * np.arange(12)
    wander = np.tile([0.7e-12, -0.7e-12, 0.3e-12, -0.3e-12], 3)
    loop = np.linspace(250e-12, 10e-12, 12)
    reference = grid + wander
    # the feedback edges follow the loop alone; the buffered reference edges wander about them
    offsets = grid + loop - reference
    assert measure.grid_offsets(reference, offsets, period) == pytest.approx(loop, abs=1e-16)
    assert measure.grid_offsets(reference, -offsets, period) == pytest.approx(
        2 * wander - loop, abs=1e-16)


def test_grid_offsets_keep_a_static_offset_of_the_reference():
    period = 4e-9
    reference = 10e-9 + 3e-12 + period * np.arange(8)
    offsets = np.full(8, 2e-12)
    assert measure.grid_offsets(reference, offsets, period) == pytest.approx(offsets, abs=1e-16)


def test_grid_offsets_fail_on_a_wrong_period_a_gap_or_garbled_edges():
    period = 4e-9
    reference = 10e-9 + period * np.arange(8)
    offsets = np.zeros(8)
    with pytest.raises(measure.MeasureError):
        measure.grid_offsets(reference, offsets, 2 * period)
    with pytest.raises(measure.MeasureError):
        measure.grid_offsets(np.delete(reference, 3), np.zeros(7), period)
    with pytest.raises(measure.MeasureError):
        measure.grid_offsets(reference * 1.001, offsets, period)
    with pytest.raises(measure.MeasureError):
        measure.grid_offsets(reference, offsets[:-1], period)
    with pytest.raises(measure.MeasureError):
        measure.grid_offsets(np.r_[reference[:-1], np.nan], offsets, period)
    with pytest.raises(measure.MeasureError):
        measure.grid_offsets(reference, offsets, 0.0)


def test_settled_phase_takes_the_largest_deviation_either_way():
    tail = np.array([5.0, 5.0, 5.0, 8.0, 5.0, 5.0, 5.0, 5.0])
    lead = np.array([5.0, 5.0, 2.0, 5.0, 5.0, 5.0, 5.0, 5.0])
    high, mean_high = measure.settled_phase(np.r_[100.0, tail], 8)
    low, mean_low = measure.settled_phase(np.r_[100.0, lead], 8)
    assert high == pytest.approx(3.0 - 3.0 / 8)
    assert low == pytest.approx(3.0 - 3.0 / 8)
    assert mean_high == pytest.approx(5.375)
    assert mean_low == pytest.approx(4.625)
    with pytest.raises(measure.MeasureError):
        measure.settled_phase(tail, 9)


# PHASE

def test_phase_lag_of_quadrature_clocks():
    period = 250e-12
    time, i_wave = square(4e9, 0.0, 5e-9)
    _, q_wave = square(4e9, period / 4, 5e-9)
    i_edges = measure.crossings(time, i_wave, 0.35)
    q_edges = measure.crossings(time, q_wave, 0.35)
    assert measure.phase_lag_deg(i_edges, q_edges, period) == pytest.approx(90.0, abs=0.05)
    assert measure.phase_lag_deg(q_edges, i_edges, period) == pytest.approx(-90.0, abs=0.05)


def test_phase_lag_near_the_wrap_does_not_cancel():
    leading = np.arange(10) * 10.0
    lagging = leading + np.where(np.arange(10) % 2, 175.0, -175.0) / 360.0
    assert abs(measure.phase_lag_deg(leading, lagging, 1.0)) == pytest.approx(180.0, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.phase_lag_deg(leading, lagging, 0.0)


def test_mean_three_sigma_of_known_values_in_either_sign():
    result = measure.mean_three_sigma([0.1, 0.3, 0.5])
    assert result["mean"] == pytest.approx(0.3)
    assert result["sigma"] == pytest.approx(0.2)
    assert result["figure"] == pytest.approx(0.9)
    assert measure.mean_three_sigma([-0.5, -0.3, -0.1])["figure"] == pytest.approx(0.9)


@pytest.mark.parametrize("values", [[], [0.2], [0.2, float("nan")], [[0.1, 0.2], [0.3, 0.4]]])
def test_mean_three_sigma_rejects_too_few_or_garbled_values(values):
    with pytest.raises(measure.MeasureError):
        measure.mean_three_sigma(values)
