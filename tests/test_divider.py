import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
import measure  # noqa: E402


def clock_edges(frequency, count, delay=0.0):
    return delay + np.arange(count) / frequency


# DIVISION COUNTS

def test_counts_of_a_divide_by_16():
    inputs = clock_edges(4e9, 100, delay=10e-12)
    outputs = inputs[3::16] + 30e-12
    counts = divider.division_counts(inputs, outputs)
    assert counts.tolist() == [16] * (outputs.size - 1)


def test_counts_catch_a_divide_by_8_and_a_slip():
    inputs = clock_edges(4e9, 100)
    assert divider.division_counts(inputs, inputs[0:80:8] + 1e-12).tolist() == [8] * 9
    outputs = np.array([inputs[2], inputs[18], inputs[33], inputs[49]]) + 1e-12
    assert divider.division_counts(inputs, outputs).tolist() == [16, 15, 16]


def test_counts_see_inputs_that_stop_early():
    inputs = clock_edges(4e9, 40)
    outputs = np.array([inputs[2], inputs[18], inputs[34], inputs[39] + 4e-9]) + 1e-12
    assert divider.worst_ratio(divider.division_counts(inputs, outputs), 16) == 5


def test_counts_use_the_half_open_window():
    inputs = clock_edges(1e9, 40)
    outputs = inputs[[4, 20, 36]]
    assert divider.division_counts(inputs, outputs).tolist() == [16, 16]


def test_counts_reject_missing_or_garbled_edges():
    inputs = clock_edges(4e9, 100)
    with pytest.raises(measure.MeasureError):
        divider.division_counts(inputs, inputs[5:6])
    with pytest.raises(measure.MeasureError):
        divider.division_counts([], [1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        divider.division_counts(inputs, [inputs[40], inputs[20]])
    with pytest.raises(measure.MeasureError):
        divider.division_counts(inputs, [inputs[10], np.nan])
    with pytest.raises(measure.MeasureError):
        divider.division_counts(inputs[20:], [inputs[10], inputs[40]])


# WORST RATIO

def test_worst_ratio_picks_the_count_farthest_from_the_target():
    assert divider.worst_ratio([16, 16, 17, 16], 16) == 17
    assert divider.worst_ratio([17, 16, 8], 16) == 8
    assert divider.worst_ratio([8, 16, 17], 16) == 8
    assert divider.worst_ratio([16, 16], 16) == 16


def test_worst_ratio_keeps_the_earlier_count_on_a_tie():
    assert divider.worst_ratio([15, 17], 16) == 15
    assert divider.worst_ratio([17, 15], 16) == 17


def test_worst_ratio_needs_a_count():
    with pytest.raises(measure.MeasureError):
        divider.worst_ratio([], 16)


# POWER-UP STATE

def test_power_up_states_are_seeded_and_within_the_rails():
    first = divider.random_state(7, 0.7)
    assert first == divider.random_state(7, 0.7)
    assert first != divider.random_state(8, 0.7)
    assert set(first) == set(divider.STATE_NODES)
    assert all(0.0 <= value <= 0.7 for value in first.values())


# TAP DRIVER DELAY

def pulse_train(frequency, delay, width, stop=10e-9, step=0.25e-12, vdd=0.7, edge=4e-12):
    """Trapezoidal pulses: rising edge starts at delay, high for width, every 1/frequency."""
    time = np.arange(0.0, stop, step)
    since = ((time - delay) * frequency) % 1.0 / frequency
    wave = np.clip(since / edge, 0, 1) - np.clip((since - width) / edge, 0, 1)
    return time, vdd * wave


def test_tap_delay_averages_both_edges():
    time, gate = pulse_train(4e9, 0.0, 125e-12)
    # Tap falls 5 ps after the gate rises and rises 9 ps after the gate falls.
    _, high = pulse_train(4e9, 5e-12, 125e-12 + 4e-12)
    tap = 0.7 - high
    assert divider.tap_delay(time, gate, tap, 0.35, 2e-9) == pytest.approx(7e-12, abs=0.05e-12)


def test_tap_delay_sign_follows_the_later_edge():
    time, gate = pulse_train(4e9, 10e-12, 125e-12)
    _, early = pulse_train(4e9, 4e-12, 125e-12)
    assert divider.tap_delay(time, gate, 0.7 - early, 0.35, 2e-9) == pytest.approx(-6e-12, abs=0.05e-12)


def test_tap_delay_needs_edges_after_the_start():
    time, gate = pulse_train(4e9, 0.0, 125e-12)
    with pytest.raises(measure.MeasureError):
        divider.tap_delay(time, gate, 0.7 - gate, 0.35, 20e-9)
    with pytest.raises(measure.MeasureError):
        divider.tap_delay(time, gate, np.full_like(gate, 0.7), 0.35, 2e-9)
