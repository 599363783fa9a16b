import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import outbuf  # noqa: E402
from spice import BenchError  # noqa: E402


def clock(period, high_share, rise, fall, stop, step=0.1e-12, vdd=0.7):
    """Trapezoidal clock with its own rise and fall times (0 to 100%) and high share at mid-level."""
    time = np.arange(0.0, stop, step)
    phase = (time % period)
    high = high_share * period - rise / 2 + fall / 2
    wave = np.where(
        phase < rise, phase / rise,
        np.where(phase < high, 1.0, np.where(phase < high + fall, 1.0 - (phase - high) / fall, 0.0)),
    )
    return time, vdd * wave


# EDGES

def test_transition_times_tell_rise_from_fall():
    time, wave = clock(250e-12, 0.5, 20e-12, 40e-12, 2e-9)
    rise = outbuf.transition_times(time, wave, 0.14, 0.56, "rise")
    fall = outbuf.transition_times(time, wave, 0.14, 0.56, "fall")
    assert rise.mean() == pytest.approx(12e-12, abs=0.1e-12)
    assert fall.mean() == pytest.approx(24e-12, abs=0.1e-12)


def test_transition_times_reject_swapped_levels_and_a_flat_wave():
    time, wave = clock(250e-12, 0.5, 20e-12, 20e-12, 2e-9)
    with pytest.raises(BenchError):
        outbuf.transition_times(time, wave, 0.56, 0.14, "rise")
    with pytest.raises(BenchError):
        outbuf.transition_times(time, np.full_like(time, 0.35), 0.14, 0.56, "rise")


# DUTY CYCLE

def test_duty_cycle_reads_the_high_share():
    time, wave = clock(250e-12, 0.4, 20e-12, 20e-12, 2e-9)
    assert outbuf.duty_cycle(time, wave, 0.35) == pytest.approx(0.4, abs=1e-3)
    time, wave = clock(250e-12, 0.6, 20e-12, 20e-12, 2e-9)
    assert outbuf.duty_cycle(time, wave, 0.35) == pytest.approx(0.6, abs=1e-3)


def test_duty_cycle_fails_on_garbled_input():
    time, wave = clock(250e-12, 0.5, 20e-12, 20e-12, 0.3e-9)
    with pytest.raises(BenchError):
        outbuf.duty_cycle(time, wave, 0.35)
    with pytest.raises(BenchError):
        outbuf.duty_cycle(time[:1], wave[:1], 0.35)


# WORST

def test_worst_from_takes_the_furthest_in_either_order():
    assert outbuf.worst_from([0.48, 0.53], 0.5) == pytest.approx(0.53)
    assert outbuf.worst_from([0.53, 0.48], 0.5) == pytest.approx(0.53)
    assert outbuf.worst_from([0.45, 0.52], 0.5) == pytest.approx(0.45)
    with pytest.raises(BenchError):
        outbuf.worst_from([], 0.5)
